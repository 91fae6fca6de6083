* dac_fine_ideal.cir with OUTP past point 255.5 the sqrt of a negative: the sweep stops
* before point 256, the coarse code 63, and the ends file is written with the code reached.
.param iu = 250n
.param fu = 2.44140625n
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
vcode code 0 0
vcm cm 0 0.9
vop cm outp 0
von cm outn 0
bp outp 0 i = v(code) < 255.5 ? {fu} * v(code) : {63 * iu} * sqrt(255.5 - v(code))
bn outn 0 i = {63 * iu} - i(vop)
.control
set num_threads=1
shell rm -f dac_fine.txt dac_ends.txt
let per = 1
dc vcode 0 256 1
let fp = vector(256)
let fn = vector(256)
let fc = vector(256)
let j = 0
repeat 256
let fp[j] = i(vop)[per*j]
let fn[j] = i(von)[per*j]
let fc[j] = v(code)[per*j]
let j = j + 1
end
let ep = vector(2)
let en = vector(2)
let ec = vector(2)
let ep[0] = i(vop)[0]
let en[0] = i(von)[0]
let ec[0] = v(code)[0]
let ep[1] = i(vop)[per*256]
let en[1] = i(von)[per*256]
let ec[1] = v(code)[per*256] - 193
set wr_singlescale
set wr_vecnames
setplot new
let fine_code = dc1.fc
let i(vop) = dc1.fp
let i(von) = dc1.fn
setscale fine_code
wrdata dac_fine.txt i(vop) i(von)
setplot new
let coarse_code = dc1.ec
let i(vop) = dc1.ep
let i(von) = dc1.en
setscale coarse_code
wrdata dac_ends.txt i(vop) i(von)
.endc
.end
