rc step with a known time constant
* ------------------------------------------------------------------------
* rc_step.sp   1 kohm, 10 pF step for the raw-file reader
* ------------------------------------------------------------------------

V1  in   0  pulse(0 1 10n 1p 1p 1 2)
R1  in   out  1k
C1  out  0    10p

.control
set num_threads=1
tran 0.05n 60n
write $rawdir/rc_binary.raw v(in) v(out)
set filetype=ascii
write $rawdir/rc_ascii.raw v(in) v(out)
.endc
.end
