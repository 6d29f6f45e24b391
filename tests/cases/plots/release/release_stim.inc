* release window of a short testmode run
.param release_start=2e-05 release_end=6e-05
