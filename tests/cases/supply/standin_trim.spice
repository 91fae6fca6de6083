* A stand-in trim block and its comparator for the supply bench's tests (test only; no
* kit, no MOS). The comparator: CMP's target X goes high when V(OUTP) - V(OUTN) passes
* {voff} + {h} / 2 and low when it falls below {voff} - {h} / 2 (CMP's own state picks
* the trip point); CMP follows X through 1 MOhm into 1 pF (1 us); it draws {ilow} from VDD
* while CMP is low, and takes IB into 1 MOhm. The block: {ibase} from VDD to VSS always,
* IREF into 1 MOhm, {idac} sunk from each output, the comparator on OUTP and OUTN.
* The test replaces each {name} with a number.
.subckt comp VDD VSS IB OUTP OUTN CMP
rib IB VSS 1meg
blow VDD VSS i = v(CMP) < v(VDD) / 2 ? {ilow} : 0
bx X VSS v = v(VDD) * (v(OUTP) - v(OUTN) > (v(CMP) > v(VDD) / 2 ? {voff} - {h} / 2 : {voff} + {h} / 2) ? 1 : 0)
rx X VSS 1meg
bc VSS CMP i = (v(X) - v(CMP)) / 1meg
cs CMP VSS 1p
.ends
.subckt trim IREF VDD VSS C0 C1 C2 C3 C4 C5 F0 F1 F2 F3 F4 F5 F6 F7 OUTP OUTN CMP
rref IREF VSS 1meg
ib VDD VSS {ibase}
ip OUTP VSS {idac}
in OUTN VSS {idac}
xcomp VDD VSS IB OUTP OUTN CMP comp
rc0 C0 VSS 1g
rc1 C1 VSS 1g
rc2 C2 VSS 1g
rc3 C3 VSS 1g
rc4 C4 VSS 1g
rc5 C5 VSS 1g
rf0 F0 VSS 1g
rf1 F1 VSS 1g
rf2 F2 VSS 1g
rf3 F3 VSS 1g
rf4 F4 VSS 1g
rf5 F5 VSS 1g
rf6 F6 VSS 1g
rf7 F7 VSS 1g
.ends
