* abewake slew waveform for the datasheet, inverting unity gain about mid-supply
.param vlow=0.5 vhigh=1.3

Vdd vdd 0 {vdd}
Iref 0 ibsrc 5u
Rref ibsrc 0 1meg
Cref ibsrc 0 1p
Vmid mid 0 {vdd/2}
Rmid mid inp 1k
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* input step, output 0.5 V to 1.3 V at 5 us and back at 8 us
Vstep step 0 pwl(0 {vdd-vlow} 5u {vdd-vlow} 5.002u {vdd-vhigh} 8u {vdd-vhigh} 8.002u {vdd-vlow})
Rin step inn 10k
Rfb out inn 10k

xdut vdd 0 inp inn out ibsrc pd abewake
Cload out 0 5p

.control
set num_threads=1
option method=gear
save v(out)
tran 0.5n 11u

* mean slope between 20 and 80 percent of the step, as benches/slew.sp reads it
meas tran tr20 when v(out)=0.66 rise=1 from=5u
meas tran tr80 when v(out)=1.14 rise=1 from=5u
meas tran tf80 when v(out)=1.14 fall=1 from=8u
meas tran tf20 when v(out)=0.66 fall=1 from=8u
let rise_v_per_us = 0.48/(tr80 - tr20)/1e6
let fall_v_per_us = 0.48/(tf20 - tf80)/1e6
print rise_v_per_us fall_v_per_us

* write OUT around both edges
linearize
let t_us = time * 1e6
setscale t_us
wrdata slew_out.dat v(out)
.endc
.end
