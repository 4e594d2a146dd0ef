* resistor divider on a ramp, for the raw file reader
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
R2 out 0 3k
.control
set num_threads=1
tran 10p 1n 0 10p
set filetype=binary
write raw_ramp.raw time v(in) v(out) i(v1)
quit
.endc
.end
