# Review of the amended Scaft plan (architecture.md + plan_changes.md)

All simulations are in this folder (ngspice with the kit's `cornerMOShv.lib`, `set num_threads=1`, fixed inputs). They run on
hand-written schematics, with no extracted parasitics. `fa28.sub` is the 28T mirror adder (Figure 1), with every transistor at
the change-6 sizes: NMOS 0.55 um, PMOS 1.45 um, L 0.45 um. The plan does not give sizes for `scaft_inv_1` and `scaft_buf_1`,
so I **assumed** inv1 = 0.8/1.6 um and buf1 = 0.4/0.8 um followed by 0.8/1.6 um. I did not build design 2 or CPL.
Where a finding uses their node levels, the levels are the plan's own numbers. Total CPU time was about 4 minutes.

## 1. The buffered design-2 variant of change 3 hides the very fault the static rows exist to catch (high)

**Plan part:** change 3, together with the Study section, change 4 and the locked limits.

**Failing case:** The plan's own hazard list puts design 2's XOR node at 1.10 to 1.24 V when A = B = 0. At CI = 0 the
output transmission gate passes that level unchanged to S. Under change 3, a "variant with output buffers" puts a buffer
behind S, so the buffer's first inverter sees 1.10 to 1.24 V.

- **Simulated** (`degraded_in.sp`, ss, 3.0 V, operating point): the inverter's static current is
  - 11.6 to 24.6 uA for a 0.4/0.8 um first stage;
  - 21.4 to 49.3 uA for a 0.8/1.6 um stage;
  - over -40, 25, 125 and 150 C.
- Its output sits at 2.64 to 2.84 V, and the buffer's second stage restores it to a full rail. The variant therefore
  passes `logic` and any output-swing row.
- Even if only that one state of the 8 is degraded, the mean static current is at least 11.6 uA / 8 = 1.45 uA. That is
  14 times the 100 nA row. The earlier review already found this pattern (its finding 2): a restored output where the only
  sign of a lost level is static current.
- The locked limits hold rows only for `fa_xorxnor` (the published cell), and the plan gives the variant no rows. The
  variant would therefore be released with µA of hidden static current.
- If the variant gets the same rows, it can never meet them, so "released only as a separate variant" can never happen.
- Buffering the outputs also leaves design 2's inputs as pass inputs (change 2 says so itself). Liberty delays taken from
  an ideal-ramp driver still leave out the driver's resistance, so the carry-chain gap that change 3 measured is not
  closed for the variant either.
- `chain_ratio` has no bound anywhere, so no result can fail it.

**Fix:**
- Drop the buffered variant from the release.
- If it is kept:
  - name it in the cell table and in `signoff/pending`;
  - give it, in `scaft.toml`, swing rows, static rows and internal-node level rows at all four temperatures (-40, 25,
    125 and 150 C);
  - bound `chain_ratio` for every released adder with a `[[goal]]` (for example at most 1.2), and keep a pending row
    while it fails.

## 2. CI cannot finish in 60 minutes once change 1 and change 4 apply (high)

**Plan part:** change 1, change 4, the CI budget table and the Characterisation section.

**Failing case (calculated from the plan's own figures, not simulated):**

*First-release content, change 1 alone:*
- The budget is "about 60 screened sweeps of 5 to 11 s a corner" within 12 minutes, and 56 minutes in total.
- Change 1 adds one more full 7 x 7 sweep for every arc with more than one side state. That covers every XOR2, XNOR2 and
  adder arc: about 56 of the 60, because only the inverter and buffer edges (about 4) have a single side state.
- Extra cost: 56 x 2 corners x 5 to 11 s = 560 to 1232 CPU s, which is 4.7 to 10.3 min on 2 cores.
- New total: 60.7 to 66.3 minutes, before counting:
  - signoff's `arcs` judging the new `when` groups;
  - change 3's carry-chain simulations and OpenSTA runs.

*Release content under change 4 (release only after step 8):*
- Two more adders add 2 x 12 arc-edges, plus their fastest states: 48 sweeps a corner.
- The fast corner makes 3 corners in place of 2.
- Characterisation alone: (60 + 56 + 48) x 3 = 492 sweeps x 5 to 11 s = 41 to 90 CPU minutes, which is 20 to 45 minutes
  on 2 cores, against 12 budgeted.
- `signoff run` (30 minutes budgeted for two corners and three adders) grows by about half for the third corner, and
  further for two more adders' benches at four temperatures.
- A realistic total is 80 to 110 minutes. The budget table still says "first release: 56 min", but it was written for the
  step-5 content that is no longer what gets released.

**Fix:**
- Redo the budget for the step-8 release.
- Keep CI within 60 minutes by one of:
  - characterising the fastest states only at the points that hold checks use (or only for cells that feed flip-flops);
  - running the fast corner, or the rival topologies that will not be released, in a separate configuration outside the
    60-minute CI;
  - checking with a measured stage time (`.ci/run` prints stage times) before adopting change 1.

## 3. One "fastest side state" per arc gives optimistic minimum delays on non-unate arcs (medium)

**Plan part:** change 1.

**Failing case:**

*Simulated* (`sidestates.sp`): 28T adder, A to S, ss, 3.0 V, 125 C, 0.3 ns input slew, each output loaded with four inv1
plus 5 fF. Delays in ps:

| side state (B, CI) | A rise to S | A fall to S |
|---|---|---|
| 00 | 632 (S rises) | 763 (S falls) |
| 11 | 681 (S rises) | 542 (S falls) |
| 01 | 839 (S falls) | 857 (S rises) |
| 10 | 926 (S falls) | 888 (S rises) |

- The fastest state is 00 for an S rise and 11 for an S fall.
- No single state is fastest for both edges, and neither positive state gives any negative-sense edge.

*Run through OpenSTA* (`sta/t.lib`, `sta/t00.lib`, `t.tcl`): a default non-unate arc (888 ps rise, 926 ps fall) plus one
`when` group, as change 1 specifies.

- OpenSTA does use both groups: the maximum stays 0.89 / 0.93 ns.
- Minimum delays:
  - with `when "B&CI"`: S rise minimum is 0.68 ns against the true 0.632 ns (optimistic by 49 ps);
  - with `when "!B&!CI"`: S fall minimum is 0.76 ns against the true 0.542 ns (optimistic by 221 ps, 41 %).
- The negative-sense edges get only the slowest default values: 888 and 926 ps, against the true fastest 857 and 839 ps.
- signoff's `arcs` judges each `when` group only against its own state, so nothing flags this.
- The hold checks of the step-8 flip-flop, which change 4 now puts inside the release, would rely on these values.

**Fix:**
- For each arc, take the fastest state separately for each combination of input edge and output edge.
- Write one fully specified `when` group for each distinct state found (up to 4 for A/B/CI to S, each with that state's
  own tables).
- Add an own test: the minimum over an arc's groups must not exceed the screened minimum for any edge.
- Also give the Verilog conditional `specify` paths that match `sdf_cond`, or SDF annotation will not match them.

## 4. Change 4 leaves the plan with no release path at all (medium)

**Plan part:** change 4, the Study section ("The first release holds the three topologies that meet every row"), and
Sign-off.

**Failing case (reasoned from the locked file and `signoff help`; not simulated):**

- The locked limits make every `fa_tgpseudo_static_*` row and every `fa_xorxnor_*` row binding. By the plan's own
  numbers:
  - TG/pseudo-nMOS draws about 20 uA mean;
  - design 2's XOR low sits at 34 to 41 % of VDD.
- Those rows therefore fail forever and must stay in `signoff/pending`. A `--release` run refuses anything open, so no
  release can ever be cut.
- The Study section still promises a release of "the three topologies that meet every row" and says that a topology that
  fails "is not released". That is impossible while its locked rows gate the library.
- Change 4 moves the conflict to "after step 8" and "the specification's owner". Steps 5 to 8 then go ahead with no
  release criterion that can be met.
- signoff has two standard ways out, and both are the owner's to apply in the locked file:
  - `stretch = true`, which `signoff help spec` suggests for rival designs;
  - `out_of_reach` records.

**Fix:**
- Raise it with the specification's owner now, before step 5.
- Propose that the rows of topologies not being released become `stretch = true` rows, or get `out_of_reach` records,
  while the released adders keep binding rows.
- Until the owner answers, state in the plan that no release is possible and record that as a pending row of its own.

## 5. After change 2, `energy_fj` and `pdp_fj` count the drivers differently (low)

**Plan part:** change 2, and the study's `energy_fj` definition and its hand check.

**Failing case:**

*Simulated* (`energy_drv.sp`, tt, 3.3 V, 25 C): one A edge on the 28T adder, with buf1 drivers and an inv1 load, in a
5 ns window after each edge.

| what is counted | energy per transition |
|---|---|
| cell plus drivers (`energy_fj` as still defined) | 317.7 fJ |
| drivers alone, with nothing connected | 53.4 fJ |
| cell plus drivers, less drivers alone (change 2's rule) | 264.2 fJ |

- So `energy_fj` is 17 % above change 2's rule for a single switching input, and more when two or three inputs switch.
- Change 2 subtracts the drivers-alone run from `pdp_fj` and `static_na` but not from `energy_fj`. The two columns of the
  study table therefore use different accountings.
- The kit row's `sg13g2_buf_1` drivers at 1.2 V add far less energy (roughly (1.2/3.3)^2 of it), so the Scaft-versus-kit
  energy comparison is biased against Scaft.
- The C V^2 / 2 hand check uses a lone inverter with no drivers, so it cannot notice any of this.

**Fix:**
- Subtract the drivers-alone run from `energy_fj` as well, under the same rule as change 2.
- Extend the hand check to a driven case: a buf1 into a known capacitor, with and without the drivers-alone subtraction.

## What I checked and found sound, or too small to report

- **Change 5:** the tap's pSD is set in by 0.155 um on every side. This gives 0.425 um to a flipped-row NMOS gate
  (pSD.j1 0.40), and 0.31 um between two endcap taps stacked across the VSS line (pSD.b). The tie's contacts then sit
  above the rail (y of at least 0.235 against the rail edge at 0.22), so they need a Metal1 tab. Cnt.g2 (0.09) forces the
  tie's Activ about 0.01 um higher than the bare minimum. Both are drawing details, not plan faults.
- **Change 2 static figure:** the drivers-alone subtraction stays positive for the 28T adder (`static_sub.sp`): 14.9 fA
  mean at ss -40 C and 88 fA at ss 25 C. At the later fast corner (ff, 3.6 V) it is 0.90 nA at 125 C and 2.8 nA at 150 C
  (`static_ff.sp`), far inside 100 nA.
- **Change 6 sizing:** into 0.2 pF at ss 3.0 V, the output 20 to 80 % slews are 2.29 to 2.51 ns at 125 C and 2.39 to
  2.61 ns at 150 C (`slew02.sp`). The largest is slightly above the 2.3 ns the plan quotes and the 2.5 ns top of the slew
  index, which is minor.
