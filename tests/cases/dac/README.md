# Cases of the dac benches' coarse and fine measurements

Inputs of tests/test_measure_dac.py for `python -m neptrim measure dac --coarse FILE`
(neptrim/measure.py), the dac_coarse bench's; those of `--fine FILE --ends FILE`, the
dac_fine bench's, are under "The fine part" and "The ends". The decks are ideal current
sources, not the DAC: a voltage source `vcode` swept by `dc`, behavioural sources sinking
a known current from OUTP and OUTN, 0 V sources `vop` and `von` holding both at 0.9 V,
and the bench's `wrdata` lines. The tests run each deck with `ngspice -b` in a folder of
its own.

| deck | what it is | ngspice (45) | measurement |
|---|---|---|---|
| linear.cir | OUTP sinks 250 nA per code; the sweep written as it comes (header `v-sweep`) | writes 64 points | DNL ~ 0, LSB 250 nA, FS 15.75 uA |
| dac_coarse_ideal.cir | linear.cir under the dac_coarse bench's control: the sweep copied into a plot of its own, scale `coarse_code` | writes 64 points, header `coarse_code i(vop) i(von)` | as linear.cir |
| steps.cir.in | template: the test writes the table I(code) for `@TABLE@` and the full scale for `@FS@` | writes 64 points | DNL as computed by the test |
| no_wrdata.cir | linear.cir without its `wrdata` lines | exits 0, writes no file | fails: no such file |
| garbled_source.cir | linear.cir with its OUTP source's `i =` lost | stops, exit 1, no file | fails: no such file |
| aborted_sweep.cir | OUTP is the sqrt of a negative past code 40.5 | stops, exit 1, writes the 41 points it has | fails: 41 points |
| swapped_sense.cir | linear.cir with `vop` turned round | exits 0, i(vop) negative | fails: full scale not positive |

The data files are the output of linear.cir with one edit each (line 22 holds code 20):

| file | the edit | measurement |
|---|---|---|
| coarse_linear.txt | none: linear.cir's output as written | measured: LSB 250 nA, FS 15.75 uA |
| empty.txt | no bytes | fails: empty file (also as the fine and the ends file) |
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

## The fine part

The fine decks sweep `vcode` 0..255 and copy the sweep into a plot of its own, scale
`fine_code`, before `wrdata dac_fine.txt i(vop) i(von)`, as the bench's fine sweep does;
ngspice 45 writes the header `fine_code i(vop) i(von)`. They set `.options reltol=1e-6
vntol=1e-9 abstol=1e-15`; the tests check that each current read back is the one built to
within 6e-9 of it (the file's 9 digits). Unless a row says otherwise the tests measure a
fine file with ends_linear.txt (coarse LSB 250 nA), in-process.

| deck | what it is | ngspice (45) | measurement |
|---|---|---|---|
| fine_linear.cir | OUTP sinks 2.44140625 nA (2.5 * 250 nA / 256) per code | writes 256 points, header `fine_code i(vop) i(von)`, the bytes of fine_linear.txt | 0 nonpositive steps, smallest step 2.44141 nA at code 1 (all equal: the lowest), LSB 2.44141 nA, FS 2.49023 coarse LSB |
| dac_fine_ideal.cir | under the dac_fine bench's control, `vcode` 0..256: points 0..255 sink 2.44140625 nA per fine code from OUTP, point 256 (the coarse code 63) 63 x 250 nA; the ends' codes read from the sweep (256 - 193 = 63) | writes dac_fine.txt (256 points) and dac_ends.txt (codes 0 and 63, 0 and 15.75 uA: the bytes of ends_linear.txt) | as fine_linear.cir, run through `python -m neptrim` |
| dac_fine_ideal.cir, `iu` made 200n by the test | coarse LSB 200 nA in its own ends | writes both files | FS 3.11279 coarse LSB (622.56 nA / 200 nA) |
| fine_ideal_aborted.cir | dac_fine_ideal.cir with OUTP past point 255.5 the sqrt of a negative | dc stops before point 256, exit 1; the control block runs on, writes a whole fine file and ends whose second code is the one reached, 62 | fails: ends code 62 where 63 |
| fine_steps.cir.in | template: the test writes the table I(code) for `@TABLE@` and the full scale for `@FS@` | writes 256 points | as built: steps of 0, -0.01, +0.01 nA at code 128 (1, 1, 0 nonpositive); 0.5 nA at code 1 or 255; 0.49 and 0.5 nA at 64 and 192 either way round (0.49 nA at its code); 0.5 nA at 16 and 200 (read back 1.1e-6 nA apart: a tie, code 16); FS 1.99 and 4.01 coarse LSB |
| fine_garbled_source.cir | fine_linear.cir with its OUTP source's `i =` lost | stops, exit 1, no file | fails: no such file |
| fine_aborted_sweep.cir | OUTP is the sqrt of a negative past code 100.5 | dc aborts at code 101, exit 1; the control block runs on and writes the 101 points it has | fails: 101 points |

The fine data files are the output of fine_linear.cir with one edit each (line 102 holds
code 100):

| file | the edit | measurement |
|---|---|---|
| fine_linear.txt | none: fine_linear.cir's output as written | as fine_linear.cir |
| fine_no_header.txt | header line removed | fails: no header |
| fine_header_swapped.txt | header names i(von) before i(vop) | fails: header |
| fine_short_row.txt | code 100's i(von) cut off | fails: 2 fields |
| fine_nan.txt | code 100's i(vop) is `nan` | fails: not a finite number |
| fine_word.txt | code 100's i(vop) is `error` | fails: not a number |
| fine_missing_code.txt | code 100 missing, codes run on to 256 (256 points) | fails: code 101 where 100 |
| fine_code_off.txt | code 100 written as 100.00001 (1e-5 off) | fails: code 100.00001 where 100 |
| fine_points_255.txt | code 255 dropped | fails: 255 points |
| fine_points_257.txt | code 256 added | fails: 257 points |
| fine_reversed.txt | i(vop) and i(von) swapped: i(vop) falls from 622.56 nA to 0 | fails: full scale not positive |
| fine_zero_fs.txt | i(vop) 0 at every code | fails: full scale not positive |

Given as the fine file, coarse_linear.txt fails (64 points), ends_linear.txt fails (2
points) and linear.cir fails (header).

## The ends

The dac_fine bench writes its coarse codes 0 and 63 (F = 0) to dac_ends.txt, from a plot
of its own, scale `coarse_code`; the coarse LSB that fine_fs_coarse_lsb divides by is
(I(63) - I(0)) / 63 of its i(vop). The file must hold exactly the codes 0 and 63, in that
order. The tests measure each with fine_linear.txt (full scale 622.559 nA), in-process.
The files are ends_linear.txt with one edit each (line 3 holds code 63):

| file | the edit | measurement |
|---|---|---|
| ends_linear.txt | none: dac_fine_ideal.cir's dac_ends.txt | measured: FS 2.49023 coarse LSB |
| ends_code_near.txt | code 63 written as 63.0000005 (within 1e-6) | measured: FS 2.49023 coarse LSB |
| ends_code_off.txt | code 63 written as 63.00001 | fails: code 63.00001 where 63 |
| ends_62.txt | code 62 in place of 63 | fails: code 62 where 63 |
| ends_64.txt | code 64 in place of 63 | fails: code 64 where 63 |
| ends_reversed_rows.txt | code 63's row first | fails: code 63 where 0 (line 2) |
| ends_one_row.txt | code 63's row dropped | fails: 1 points, expected 2 |
| ends_three_rows.txt | code 63's row twice | fails: 3 points, expected 2 |
| ends_no_header.txt | header line removed | fails: no header |
| ends_header_swapped.txt | header names i(von) before i(vop) | fails: header |
| ends_short_row.txt | code 63's i(von) cut off | fails: 2 fields |
| ends_nan.txt | code 63's i(vop) is `nan` | fails: not a finite number |
| ends_word.txt | code 63's i(vop) is `error` | fails: not a number |
| ends_zero_fs.txt | i(vop) 0 at both codes | fails: full scale not positive |
| ends_falling.txt | i(vop) falls from 15.75 uA to 0 | fails: full scale not positive |

The tests also write ends files of their own: code 63 at 63 x 622.559 nA / 1.99 and / 4.01
(fine_fs_coarse_lsb 1.99 and 4.01, just past the specification's 2 and 4), and codes 0
and 63 at 1 uA and 1 uA + 63 x 200 nA (3.11279: the LSB is the difference over 63, not
code 63 over 63). Given as the ends file, coarse_linear.txt (64 points), fine_linear.txt
(256 points), a missing file and a folder fail. A bad fine file with a good ends file, and
a good fine file with a bad ends file, print no line either.
