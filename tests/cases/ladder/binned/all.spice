* Case Spice File.
.option scale=1.0u
.param
+ lv_dlc_rotweak = .00e-9
