* ------------------------------------------------------------------------------
* pad_sp.cir    6.02 dB matched T pad, S-parameters
* ------------------------------------------------------------------------------

Vport1  in   0     dc 0 ac 1 portnum 1 z0 50
Rin     in   mid   16.6666666666667
Rshunt  mid  0     66.6666666666667
Rout    mid  out   16.6666666666667
Vport2  out  0     dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 25 1e9 60e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
