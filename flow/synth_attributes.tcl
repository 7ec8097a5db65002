# OpenROAD reads dont_touch as a number and stops at the RTL's "true"
setattr -set dont_touch {"1"} a:dont_touch
