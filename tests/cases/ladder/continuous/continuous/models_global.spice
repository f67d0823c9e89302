* scale of instance geometry
.option scale=1.0u
.options parser scale=1.0u
