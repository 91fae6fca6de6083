* OUTP cannot be evaluated past fine code 100.5 (sqrt of a negative): the sweep stops there.
.param fu = 2.44140625n
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
vcode code 0 0
vcm cm 0 0.9
vop cm outp 0
von cm outn 0
bp outp 0 i = {fu} * v(code) * sqrt(100.5 - v(code)) / sqrt(100.5)
bn outn 0 i = {fu} * (255 - v(code))
.control
set num_threads=1
dc vcode 0 255 1
let ip = i(vop)
let in = i(von)
let code = v(code)
setplot new
let fine_code = dc1.code
let i(vop) = dc1.ip
let i(von) = dc1.in
setscale fine_code
set wr_singlescale
set wr_vecnames
wrdata dac_fine.txt i(vop) i(von)
.endc
.end
