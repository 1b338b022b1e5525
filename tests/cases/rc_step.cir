* RC step, tau = 1 ns, 1 V rising edge at 2 ns
V1 in 0 PULSE(0 1 2n 1p 1p 20n 40n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.1n 12n 0 0.1n
wrdata rc_step.txt v(out)
.endc
.end
