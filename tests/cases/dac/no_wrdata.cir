* The linear deck without its wrdata line: the run writes no dac_coarse.txt.
.param iu = 250n
vcode code 0 0
vcm cm 0 0.9
vop cm outp 0
von cm outn 0
bp outp 0 i = {iu} * v(code)
bn outn 0 i = {iu} * (63 - v(code))
.control
set num_threads=1
dc vcode 0 63 1
.endc
.end
