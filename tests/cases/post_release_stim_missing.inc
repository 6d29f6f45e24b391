* no release window here
.param pins_code=-5
