* OUTP cannot be evaluated past code 40.5 (sqrt of a negative): the sweep stops there,
* and ngspice writes the 41 points it has.
.param iu = 250n
vcode code 0 0
vcm cm 0 0.9
vop cm outp 0
von cm outn 0
bp outp 0 i = {iu} * v(code) * sqrt(40.5 - v(code)) / sqrt(40.5)
bn outn 0 i = {iu} * (63 - v(code))
.control
set num_threads=1
dc vcode 0 63 1
set wr_singlescale
set wr_vecnames
wrdata dac_coarse.txt i(vop) i(von)
.endc
.end
