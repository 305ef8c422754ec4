# Changes to the Scaft plan

These changes amend "Scaft architecture". Everything not named here stands as written there.

1. Characterisation, side states. Beside the default arc of each input-to-output arc and edge, which is the slowest side state swept over the full 7 x 7 grid, the characteriser also sweeps the fastest side state of every arc that has more than one side state, over the full grid, and writes it as a conditional timing group (`when` naming every side input, `sdf_cond`, its timing sense) in the same Liberty. OpenSTA then takes minimum delays for hold from the fastest state. signoff's `arcs` check judges a `when` arc against the slowest state its `when` allows, which for a fully specified `when` is that one state.
2. Study, static current and PDP. `static_na` is the mean over the 8 input states, by operating point, of the current from the cell's supply plus the current from the input drivers' supplies, less the drivers' own current with the cell disconnected. `pdp_fj` takes its mean power the same way (cell supply plus drivers' supplies, less the drivers alone, static included) times `delay_ps`. Reason: a pass-input adder (design 2) draws static current through its inputs, from one driver into another, with picoamperes from its own VDD.
3. Study, carry chains. Each adder gets an extracted 8-bit carry chain (A != B in every bit) simulated in ngspice and compared with OpenSTA on the adder's Liberty (`chain_ratio`). An adder whose outputs are driven through transmission gates with no restoring stage of its own (design 2 as published) stays in the study with its published stage but is released only as a separate variant with output buffers. Reason: a reconstructed chain of eight design 2 adders took 2.5 to 3.2 times the sum of single-stage delays.
4. Release. The release is cut after the last build step (step 8), once signoff/pending is empty, not at step 5. The locked limits hold 100 nA static rows for every adder, which the TG/pseudo-nMOS adder (pseudo-nMOS pull-up, about 20 uA mean) and design 2 cannot meet; that conflict with the release rule is left open for the specification's owner and listed in signoff/pending.
5. Tap. The substrate tie's pSD of `scaft_tap_1` stays half of pSD.b inside the cell box on every side (also above and below, not only at the sides), and the tie diffusion lies TGO.a inside the ThickGateOx and inside DigiBnd. Reason: a pSD reaching across the VSS rail broke pSD.j1 against the NMOS gates of a cell in the flipped row.
6. The C-CMOS adder is sized for the slow corner with every NMOS 0.55 um and every PMOS 1.45 um (single fingers, L = 0.45 um), 27 sites (48.99 um2), before the study's sizing sweep.
