* release window of a short case
.param release_start=1e-05 release_end=4e-05
