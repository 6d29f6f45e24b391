* nominal VREF of each mode: the tt zero-TC voltage at code 0, from the tc bench at tt
.param vref_nominal=1.228676
.param vref_nominal_curv=1.207812
