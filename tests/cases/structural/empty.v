// no module here
