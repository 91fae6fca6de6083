* Ideal coarse DAC under the dac_coarse bench's control: OUTP sinks iu per code, OUTN the
* complement; the sweep copied into a plot of its own, scale coarse_code, as the bench does.
.param iu = 250n
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
vcode code 0 0
vcm cm 0 0.9
vop cm outp 0
von cm outn 0
bp outp 0 i = {iu} * v(code)
bn outn 0 i = {iu} * (63 - v(code))
.control
set num_threads=1
shell rm -f dac_coarse.txt
let per = 1
dc vcode 0 63 1
let cp = vector(64)
let cn = vector(64)
let cc = vector(64)
let j = 0
repeat 64
let cp[j] = i(vop)[per*j]
let cn[j] = i(von)[per*j]
let cc[j] = v(code)[per*j]
let j = j + 1
end
set wr_singlescale
set wr_vecnames
setplot new
let coarse_code = dc1.cc
let i(vop) = dc1.cp
let i(von) = dc1.cn
setscale coarse_code
wrdata dac_coarse.txt i(vop) i(von)
.endc
.end
