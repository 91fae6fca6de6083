# Cases of the dac bench's coarse measurement

Inputs of tests/test_measure_dac.py for `python -m neptrim measure dac --coarse FILE`
(neptrim/measure.py). The decks are ideal current sources, not the DAC: a voltage source
`vcode` swept 0..63 by `dc`, behavioural sources sinking a known current from OUTP and
OUTN, 0 V sources `vop` and `von` holding both at 0.9 V, and the bench's `wrdata` lines.
The tests run each deck with `ngspice -b` in a folder of its own.

| deck | what it is | ngspice (45) | measurement |
|---|---|---|---|
| linear.cir | OUTP sinks 250 nA per code | writes 64 points | DNL ~ 0, LSB 250 nA, FS 15.75 uA |
| steps.cir.in | template: the test writes the table I(code) for `@TABLE@` and the full scale for `@FS@` | writes 64 points | DNL as computed by the test |
| no_wrdata.cir | linear.cir without its `wrdata` lines | exits 0, writes no file | fails: no such file |
| garbled_source.cir | linear.cir with its OUTP source's `i =` lost | stops, exit 1, no file | fails: no such file |
| aborted_sweep.cir | OUTP is the sqrt of a negative past code 40.5 | stops, exit 1, writes the 41 points it has | fails: 41 points |
| swapped_sense.cir | linear.cir with `vop` turned round | exits 0, i(vop) negative | fails: full scale not positive |

The data files are the output of linear.cir with one edit each (line 22 holds code 20):

| file | the edit | measurement |
|---|---|---|
| empty.txt | no bytes | fails: empty file |
| no_header.txt | header line removed | fails: no header |
| header_swapped.txt | header names i(von) before i(vop) | fails: header |
| short_row.txt | code 20's i(von) cut off | fails: 2 fields |
| nan.txt | code 20's i(vop) is `nan` | fails: not a finite number |
| word.txt | code 20's i(vop) is `error` | fails: not a number |
| missing_code.txt | code 20 missing, codes run on to 64 (64 points) | fails: code 21 where 20 |
| repeated_code.txt | code 20 twice, code 63 dropped (64 points) | fails: code 20 where 21 |
| out_of_order.txt | codes 20 and 21 swapped | fails: code 21 where 20 |
| code_off.txt | code 20 written as 20.00001 (1e-5 off) | fails: code 20.00001 where 20 |
| code_near.txt | code 20 written as 20.0000005 (5e-7 off, within 1e-6) | measured: LSB 250 nA |
| points_63.txt | code 63 dropped | fails: 63 points |
| points_65.txt | code 64 added | fails: 65 points |
| reversed.txt | i(vop) falls from 15.75 uA to 0 | fails: full scale not positive |
| zero_fs.txt | i(vop) 0 at every code | fails: full scale not positive |
