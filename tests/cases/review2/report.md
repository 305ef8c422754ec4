# Short simulations for the cases of the second plan review

Four cases against the plan ("Scaft architecture") were each checked with short ngspice runs on schematics. These runs used no layout, extraction, characteriser or STA. All runs use the kit's cornerMOShv models. Typ is `mos_tt` at 3.3 V and 25 C. Slow is `mos_ss` at 3.0 V and 125 C. Every device is `sg13_hv_nmos` or `sg13_hv_pmos` at L = 0.45 um with ng = 1, except for the pull-up of case 3. Every deck sets `num_threads=1`. The kit's `.spiceinit` sits beside the decks, and each deck runs from this folder as `PDK=ihp-sg13g2 ngspice -b caseN.sp`. PDK must be set explicitly because the shell's default value points elsewhere.

| case | decks | logs | corners | judgement |
|---|---|---|---|---|
| 1, input current of design 2 | `case1.sp`, `case1_slow.sp` | `logs/case1.log`, `logs/case1_slow.log` | typ, slow | holds in part |
| 2, carry chain against STA | `case2.sp`, `case2_slow.sp`, `sta_estimate.py` | `logs/case2.log`, `logs/case2_slow.log`, `logs/sta_estimate.log` | typ, slow | holds |
| 3, pseudo-nMOS static current | `case3.sp` | `logs/case3.log` | typ at -40, 25, 125 and 150 C | holds, with corrected numbers |
| 4, hidden fast A-to-S arc | `case4.sp`, `case4_slow.sp` | `logs/case4.log`, `logs/case4_slow.log` | typ, slow | holds |

ngspice cannot switch the model corner inside one run, so each case that runs at two corners has a second deck. The second deck differs only in the corner line, the temperature and the supply.

## Reconstructions

The paper's transcript ("Performance Analysis of High Speed Hybrid CMOS Full Adder Circuits for Low Voltage VLSI Design", section 5.1 and Figure 19) has no legible device labels. Design 2 was therefore reconstructed from its text and from the plan's section Cells. The sizes were picked from four trial operating-point runs so that the levels came out close to full swing at typ. They are not the result of the plan's sizing sweep.

| devices | role | connection | W (um) |
|---|---|---|---|
| M1, M2, M3 | 3T XOR | M1 is a PMOS (gate A) from B, M2 an NMOS (gate A) to VSS, M3 a PMOS (gate B) from A | 1.6, 0.3, 1.6 |
| M4, M5, M6 | 3T XNOR | M4 is a PMOS (gate A) from VDD, M5 an NMOS (gate A) from B, M6 an NMOS (gate B) from A | 0.3, 0.8, 0.8 |
| M7, M8 | cross-coupled PMOS | M7 (gate XOR) pulls XNOR up, M8 (gate XNOR) pulls XOR up | 0.4, 1.6 |
| M9 to M12 | carry | CO = CI through a TG gated by XOR, CO = A through a TG gated by XNOR | N 0.8, P 1.6 |
| M13 to M16 | sum | S = CI through a TG gated by XNOR, S = !CI from a pair whose sources are XOR and XNOR | N 0.8, P 1.6 |

The sum stage has one transmission gate and one complementary pair, because a second sum gate would need !CI, which the 16 devices do not provide. Any three-device XOR or XNOR of this kind has one input state in which its two paths fight. In this reconstruction that state is A = 1, B = 0 for the XOR and A = 0, B = 1 for the XNOR. The sizes above keep those nodes at 3.02 V and 0.14 V at typ with ideal inputs.

The pseudo-nMOS stage of Figure 2 (the TG/pseudo-nMOS adder) was reconstructed as the carry-bar gate. It has a grounded-gate PMOS pull-up (W/L 0.3/0.8 um), the majority pull-down (A series B, in parallel with CI in series with A parallel B, each NMOS 0.8 um) and a restoring inverter (0.8/1.6 um) on its own supply. The transmission-gate sum half of that adder was not built.

No 28T schematic of the library existed when these runs were made, so case 4 uses a 28T mirror adder written for this run. It has the textbook carry stage, the sum stage ((A + B + CI) series !CO in parallel with A series B series CI), two output inverters, and every NMOS 0.8 um and every PMOS 1.6 um wide.

Two inverters of the `scaft_inv_1` size (0.8/1.6 um) stand in for `scaft_buf_1` where buffered drivers are used, because that cell is not drawn yet.

## Case 1: current drawn through the inputs of design 2

Each bench solves one operating point per input state for all 8 states. Bench 1 drives the pins from ideal sources directly. Bench 2 drives them through buffers on their own supply. Bench 3 holds the same buffers with the cell disconnected. Each output drives four inverters on a separate supply. Bench 4 holds the two carry gates alone, with XOR forced from outside, to show the current at the XOR levels that the plan quotes.

Results for A = B = 0, CI = 1 (currents delivered by the source):

| quantity | typ, ideal | typ, buffered | slow, ideal | slow, buffered |
|---|---|---|---|---|
| cell VDD | 0.56 pA | 0.56 pA | 0.11 nA | 0.11 nA |
| CI source or driver supply | 13.52 uA | 11.71 uA | 7.83 uA | 6.93 uA |
| A source | -13.31 uA (sinks) | | -7.78 uA (sinks) | |
| B source | below 0.2 pA | | below 0.05 nA | |
| drivers alone | | 1.4 pA | | 0.11 nA |
| V(XOR) | 0.895 V | 0.896 V | 0.896 V | 0.899 V |
| V(XNOR) | 3.30 V | 3.30 V | 3.00 V | 3.00 V |
| V(CO) | 24.9 mV (0.75 %) | 43.3 mV (1.3 %) | 22.8 mV (0.76 %) | 40.5 mV (1.35 %) |

With the XOR node forced (bench 4, A = 0, CI = VDD, XNOR = VDD):

| V(XOR) | current from CI, typ | V(CO), typ | current from CI, slow |
|---|---|---|---|
| 0.90 V | 13.8 uA | 25 mV | 8.0 uA |
| 1.10 V | 29.7 uA | 55 mV | 17.6 uA |
| 1.20 V | 39.1 uA | 73 mV | 23.4 uA |
| 1.25 V | 44.0 uA | 82 mV | 26.6 uA |

The cell's own supply is not small in the other states. The ratioed states draw 71.5 uA from VDD at A = 0, B = 1 (into A's source, XNOR at 0.14 V). At A = 1, B = 0 they draw 86.5 uA from VDD plus 86.5 uA from A's source (XOR at 3.02 V). Means over the 8 states:

| mean over 8 states | typ | slow |
|---|---|---|
| cell VDD only, ideal sources | 39.5 uA | 23.6 uA |
| power from every source over VDD, ideal sources | 62.8 uA | 38.1 uA |
| cell VDD only, buffered | 43.1 uA | 25.6 uA |
| cell plus drivers less drivers alone, buffered | 58.0 uA | 34.7 uA |

The case holds in part. The path exists. At A = B = 0, CI = 1 the cell's supply carries picoamperes, while CI's driver sends 13.5 uA (typ) into A's driver, and CO moves by about 1 % of VDD. In this reconstruction XOR settles at 0.90 V rather than 1.1 to 1.24 V. At the plan's levels bench 4 gives 30 to 44 uA and a CO rise of 1.7 to 2.5 %, as the case says. The claim that the 100 nA row would then pass does not hold for design 2, because its ratioed XOR and XNOR states draw tens of microamperes from the cell's own VDD. The cell-only mean is 236 to 431 times the limit, so the row fails whichever way it is read. The input current still changes the figures. At typ the cell-only mean leaves out 26 to 37 % of the static power, and `pdp_fj`, defined on the cell's supply, leaves out the same share. No topology in which the input-to-input path is the only static path was simulated.

The same runs show a swing problem in this reconstruction. With buffered inputs at typ, S at A = 1, B = 0, CI = 0 is 2.94 V, a 10.8 % loss against the 10 % row. This depends on the trial sizes.

## Case 2: carry chain of eight design 2 adders

The chain holds eight reconstructed adders with A = 0xff and B = 0x00, so the carry passes every bit. A ninth adder loads CO7, and each S drives one inverter. CI0 is driven by a 20 ps step through a 0.8/1.6 um inverter. The single-adder reference uses the same driver, one adder whose CO drives a second adder's CI, and the same S loads. A third bench drives one adder's CI from ideal ramps of 20 to 2500 ps (20 to 80 %, the characteriser's slew axis) into the same one-adder load. `sta_estimate.py` then chains that table eight times, propagating slew with linear interpolation and extrapolation, as STA does with a Liberty table. Transients run to 16 ns with a 20 ps step, and delays are taken at 50 %.

Arrival at each carry after CI0 crosses 50 % (ps):

| node | typ rise | typ fall | slow rise | slow fall |
|---|---|---|---|---|
| CO0 | 253 | 150 | 398 | 208 |
| CO1 | 614 | 386 | 963 | 545 |
| CO2 | 994 | 679 | 1575 | 973 |
| CO3 | 1346 | 996 | 2169 | 1466 |
| CO4 | 1669 | 1294 | 2722 | 1956 |
| CO5 | 1957 | 1559 | 3222 | 2399 |
| CO6 | 2186 | 1761 | 3652 | 2764 |
| CO7 | 2332 | 1874 | 3953 | 2994 |

| figure | typ rise | typ fall | slow rise | slow fall |
|---|---|---|---|---|
| chain, CI0 to CO7 | 2332 ps | 1874 ps | 3953 ps | 2994 ps |
| single adder CI to CO | 91.7 ps | 91.6 ps | 156.2 ps | 148.9 ps |
| eight times single | 733 ps | 733 ps | 1250 ps | 1191 ps |
| chain over eight times single | 3.18 | 2.56 | 3.16 | 2.51 |
| table chained with slew propagation | 825 ps | 714 ps | 1608 ps | 1187 ps |
| chain over table chain | 2.83 | 2.62 | 2.46 | 2.52 |
| CO7 slew (20 to 80 %), chain | 3426 ps | 2022 ps | 5397 ps | 3488 ps |
| CO7 slew, table chain | 842 ps | 252 ps | 1252 ps | 436 ps |

The case holds. The carry delay through the unbuffered chain is 2.5 to 3.2 times the sum of single-stage delays, and 2.5 to 2.8 times what slew-propagated tables give. The per-bit increments shrink along the chain (361 ps to 146 ps, typ rise), as in a distributed RC line driven from one end. The factor is smaller than the case's 36 RC against 8 RC, because the single-stage reference already drives a second transmission gate and its node. The chain's CO7 slew also lies beyond the characteriser's 2.5 ns slew axis at both corners, so a table could only extrapolate there. This affects the design 2 adder of `rca8` and any STA of chained design 2 instances.

## Case 3: static current of the pseudo-nMOS stage

The reconstructed carry-bar stage was solved by operating point for all 8 input states at typ, at the four temperatures of the plan's rows.

| temperature | current with output low | states with output low | V(COB) low | mean over 8 states |
|---|---|---|---|---|
| 25 C | 41.1 uA | 4 (A + B + CI at least 2) | 0.157 V (0.066 V at 111) | 20.6 uA |
| -40 C | 51.3 uA | 4 | 0.154 V | 25.7 uA |
| 125 C | 30.5 uA | 4 | 0.161 V | 15.3 uA |
| 150 C | 28.6 uA | 4 | 0.162 V | 14.3 uA |

The restoring inverter adds less than 2 nA in every state, and the high states draw less than 1 nA.

The case holds, with a correction to the numbers. The 41 uA of the plan's known hazards is reproduced at typ. The output is low in four states of eight, not one, so the mean is 20.6 uA, about 206 times the 100 nA limit. Scaling the current with W/L, which was not simulated, puts the pull-up that would meet the limit at about 206 times less W/L (L near 165 um at W = 0.3 um), which no row cell can hold. The locked limits file has static rows for this cell at all four temperatures. The plan keeps a failing row in `signoff/pending` as a listed miss, and it cuts no release while pending holds a row (signoff's `--release` requires that nothing is open). So, as the plan is written, the TG/pseudo-nMOS rows block every release once the cell exists. The same reading applies to the `plan:cell:` rows of step 6 cells, which already stand in pending at the first release of step 5. It also applies to design 2, whose static rows fail in case 1. This is a reading of the plan and of signoff's help, and no simulation is needed for it.

## Case 4: A-to-S delays of the 28T mirror adder

A is driven by ideal ramps of 0.1 ns (20 to 80 %), with B and CI held at each of the four side states. S and CO each drive 20 fF. Delays are taken at 50 % from one transient per corner with a 10 ps step. S levels before and after each edge were read to confirm the function and the direction of S.

| side state (B, CI) | A edge | S edge | typ (ps) | slow (ps) |
|---|---|---|---|---|
| (0, 0) | rise | rise | 262 | 396 |
| (1, 1) | rise | rise | 354 | 545 |
| (1, 0) | fall | rise | 491 | 756 |
| (0, 1) | fall | rise | 549 | 849 |
| (0, 0) | fall | fall | 393 | 603 |
| (1, 1) | fall | fall | 309 | 464 |
| (1, 0) | rise | fall | 477 | 720 |
| (0, 1) | rise | fall | 462 | 698 |

The case holds. A rising with B = CI = 0 moves S in 262 ps (typ), and A falling with B = 1, CI = 0 makes S rise in 491 ps, after the carry stage. Both are A-to-S rise arcs, and the slowest (549 ps at B = 0, CI = 1) is 2.1 times the fastest at both corners. A table that keeps only the slowest side state overstates the shortest A-to-S rise by 287 ps (typ) and 453 ps (slow), which makes a hold check optimistic by that amount. Even when the side states are split by input edge, A rising still hides 92 ps (typ) between (0, 0) and (1, 1). Only these arcs were measured, at one slew and one load.

## What was not run

- No layout, extraction, Liberty, characteriser or OpenSTA run took part. The STA comparison in case 2 is a table built by ngspice and chained in Python.
- Design 2, the pseudo-nMOS stage and the 28T adder are schematics written for these runs, with trial sizes. The plan's sizing sweep was not run, and the XOR level at A = B = 0 (0.90 V) differs from the plan's 1.1 to 1.24 V.
- Case 1 ran at typ 25 C and slow 125 C only. Case 3 ran at typ only. Case 2 ran with one operand pattern (A = 0xff, B = 0x00).
- The CPU time of all runs came to about 13 minutes, with at most two ngspice runs at once. Of that time, 10 minutes went to a first case 2 run that was stopped without results, because its 1 ps print step capped the internal step. Two later case 2 runs lost their slew tables to deck errors and were run again with the decks as they now stand. The logs here come from the final decks.
