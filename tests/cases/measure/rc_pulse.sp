wrdata reader case, 0.7 V pulse with 15 ps edges into an RC
v1 a 0 pulse(0 0.7 0 15p 15p 145p 320p)
r1 a b 1k
c1 b 0 20f
.control
set num_threads=1
tran 40p 400p
wrdata pair.txt a b
set wr_singlescale
set wr_vecnames
wrdata single_named.txt a b
.endc
.end
