Design review findings
======================

Each finding of the design reviews is kept here with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding is closed only when the part that covers it exists and runs in CI. The others name the part that will cover them and stay open.

The findings come from nine readings. O, L, B and S are the review of the first plan. R1 to R5 are the second review of the plan, K1 the correction of the lock after the first cells, and C1 to C5 the review of the changed plan. M1 to M4 come from a probe of seeded random mutants of hbt_pair and a reading of the matching check after the first cells landed, and P1 from runs of the pair bench on other seeds. G1 to G5 were found while the sg13_hv primitives were drawn, by the kit's DRC, the matching check and a reading of the generator. V1 to V5 come from a review of main at commit 1dfd409: a reading of the kit's model files, a fresh-seed draw of 200 layout mutants over all nine cells built with the hierarchy kept, a leaf copy with one emitter window resized and a flattened hbt_pair, and Monte Carlo of every bench on seed 4242. F1 to F5 are the review of the plan after the primitives, whose reviewer checked its cases on the kit's cards in short scratch decks. Z1 to Z8 were found by the PTAT sizing study (`orach-tiles size ptat`) and the benches that made its tables. A1 to A6 were found while hbt_array was drawn, checked and simulated, by the rule margins check, signoff's runs and the array's benches, and A7 by a hand calculation after it landed. R1 to R5, C1 to C5 and K1 were found by reading the plan and the specification, and nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - O1
     - ΔVBE is not proportional to T, and the curvature correction lowers its slope by about 5%, so a gain sized on the raw slope gives 3.81 to 3.86 mV/K.
     - serious
     - The gain is sized on the corrected ΔVBE(T), and the sizing code and slope read-back carry the collector-ratio coefficient.
     - ptat_sizing study, spec:slope at every corner, slope read-back within 2% (ptat_frontend, not built yet)
     - open
   * - O2
     - The matching check misgroups series resistor segments and capacitors that share a top plate.
     - serious
     - Resistors are grouped by the end nets of their merged series chain, capacitors by their bottom-plate net. The HBT part groups sites by collector net, and a site whose terminals are all on one net is a dummy.
     - tests/test_matching.py: the HBT cases, and the cases rppd_two_units (one device), rppd_port_between (two devices), rppd_label_between (one device) and cmim_shared_top (two devices); the matching check on rppd_string and cmim_array in CI
     - closed
   * - O3
     - The npn leaf's own uncontacted p+ loops pass as guard rings, so a broken real ring is missed.
     - moderate
     - A guard ring is contacted tap on the net that the matching table names, closed and enclosing every site.
     - the fault guard_ring_broken in signoff/tiles.toml, and the test cases leaf_rings_only and ring_gap
     - closed
   * - O4
     - Q2's active emitter is never held to the centroid, so Q2 on a corner site passes.
     - moderate
     - The active sites of every matched device are held to the array centroid within 0.005 um. hbt_pair puts Q2 in the centre of a 5 x 5 grid less five sites whose offsets sum to zero.
     - the test case q2_corner, and the matching check on hbt_pair in CI
     - closed
   * - O5
     - The modulator's part rows do not add up to one count, so 1 mV of charge injection moves the count by more than one.
     - moderate
     - Settling rows of 0.05%, caps_offset 0.3 mV, ota_offset 0.5 mV (3σ), and a path error below 0.6 mV.
     - spec:count_agreement (sdm_modulator, not built yet)
     - open
   * - L1
     - The loop can latch at the top rail, and no bench powers the block up.
     - serious
     - The collector bias follows VE, and a power-up bench holds the startup row.
     - spec:startup and the fault startup_removed (ptat_frontend, not built yet)
     - open
   * - L2
     - mirror_unit_removed planted in the tail moves VPTAT by 0.007 K and passes every row.
     - serious
     - The fault is planted in the collector-load mirror that sets IC1:IC2, at most 20 units a side.
     - the fault mirror_unit_removed with fails = "spec:slope" (ptat_frontend, not built yet)
     - open
   * - L3
     - Wildcard pending rows absorb new failures.
     - serious
     - The project's pending list names exact items only, and DRC, LVS, extraction and LEF failures stand there only as 'tool:' rows.
     - ``signoff lock`` and the whole ``signoff run`` in .ci/run. The list was checked for wildcards when this table was written, and is checked again at each review.
     - closed
   * - L4
     - An out-of-reach row could not stand at a release.
     - moderate
     - The locked row gets ``out_of_reach`` naming the three attempt records, without a change of its limit.
     - ``signoff run --release`` before a release (error_3sigma_attempts study, not made yet)
     - open
   * - L5
     - hbt_vce was held at 3.3 V only.
     - moderate
     - hbt_vce holds at 3.0, 3.3 and 3.6 V, and ss at −40 °C and 3.6 V is a crossing.
     - spec:hbt_vce and doc/crossings.md (ptat_frontend, not built yet)
     - open
   * - B1
     - The base-current term can't be the curvature correction, because β moves by more than three times over the cornerHBT corners.
     - serious
     - The correction is the collector-current ratio with loads that track over the resistor corners, and the sizing code bounds the base-current term.
     - ptat_sizing study, spec:slope and spec:linearity at every corner (not built yet)
     - open
   * - B2
     - The CI budget allowed 120 minutes on 2 cores.
     - serious
     - 60 minutes on 2 cores, a ``minutes`` limit on every bench, and the 256-cycle loop timed before its input points are chosen.
     - The bench pair has its ``minutes`` limit. A timed CI run restricted to two cores is recorded in doc/hbt_pair.md.
     - open (the loop does not exist yet)
   * - S1
     - An analog configuration with no spec row is an error in ``signoff``.
     - moderate
     - The primitives' limits carry the pair's ΔVBE row (binding) and its mismatch spread (stretch).
     - the bench pair and the rows pair_dvbe and pair_dvbe_spread in signoff/tiles.toml
     - closed
   * - R1
     - The 3σ row was written off on copies of the 1:10 pair with nine dummies. An array of 225 Q2 and 450 Q1 units at IC2:IC1 = 10:1 gives σ(ΔVBE) = 0.215 mV and about 2.4 K at 3σ from the array in some 32,000 um2, so the row looks reachable.
     - serious
     - The front end's array is sized over emitter ratio and collector-current ratio in a written error budget before any attempt is recorded. hbt_pair stays the library tile. The row uses statistic sigma (at most 1.0 K).
     - ptat_sizing and error_budget studies against the schematic's Monte Carlo, and spec:error_3sigma (hbt_array and ptat_frontend, not built yet)
     - open
   * - R2
     - The modulator's rows run on bench sources, while it samples VA, VB and VE inside the front end's loop. A front end with an 8 us loop passes every row, and so does the modulator, but joined they convert disturbed voltages.
     - serious
     - A bench joins the extracted front end with the sampling network at 100 kHz and holds the sampled VBE and ΔVBE to the settling and offset limits. The nodes get buffers if it fails.
     - spec:frontend_settling and spec:frontend_offset (sdm_drive study, not run yet)
     - open
   * - R3
     - Every modulator row was at 27 °C and 3.3 V. Switch leakage of 1 nA at 125 °C adds about two counts over 2.56 ms while count_agreement passes.
     - serious
     - The settling, decision and charge-injection rows hold at −40, 27 and 125 °C and at 3.0, 3.3 and 3.6 V, and count_agreement runs at the three temperatures.
     - those sdm rows (sdm blocks, not built yet)
     - open
   * - R4
     - VCE was read only from the DC sweep. A 1 us ramp of VDD to 3.6 V with VPTAT and VE near zero can put more than 3 V across an npn13G2 at every power-up.
     - serious
     - Every start-up run records the peak VCE of each npn13G2 over the whole transient, held to 1.6 V.
     - spec:startup_vce (ptat_frontend, not built yet)
     - open
   * - R5
     - The output had no stated load and no stability row. A 100 pF load at VPTAT can take a 200 kHz loop to about 20° of phase margin while unloaded benches pass.
     - serious
     - The load is stated as 0 to 100 pF to VSS, and the stability row holds 45° of phase margin over it at every corner and at −40, 27 and 125 °C.
     - spec:stability (ptat_frontend, not built yet)
     - open
   * - K1
     - signoff's 3sigma statistic judges mean ± 3σ of the figure against its limits, so pair_dvbe_3sigma, on a ΔVBE of about 60 mV, and error_3sigma could never pass.
     - serious
     - pair_dvbe_spread and error_3sigma use statistic sigma, and the signed offset rows carry both limits. The project's copy of the three limits files equals the lock.
     - ``signoff lock`` in CI, and the stretch row pair_dvbe_spread on the bench pair
     - closed
   * - C1
     - At ss, 125 °C and 3.0 V the collector column has no headroom. A long-channel PMOS load at 450 mV of ID/gm puts the diode node at 1.28 V or lower, and Q1 saturates where line_sensitivity, startup and hbt_vce run.
     - serious
     - The sizing code checks the column at that point. A PMOS near 200 mV of ID/gm or amplifier-driven load gates pass it.
     - the sizing check, and those rows at 3.0 V (ptat_sizing and ptat_frontend, not built yet)
     - open
   * - C2
     - At m = 20 and r = 60 one removed mirror unit moves the slope by −1.25%, inside the ±2% row, so mirror_unit_removed goes uncaught.
     - serious
     - The study keeps abs(ln(1 − 1/m)) / ln r at 2% or more plus the corner spread (m up to about 12 with N1 = 3 N2).
     - the fault mirror_unit_removed with fails = "spec:slope" (not planted yet)
     - open
   * - C3
     - frontend_offset took the phase mean of VA − VB, which the 0.78 pC kick of each ΔVBE sample moves by 1.1 mV while the end-of-phase value is exact.
     - serious
     - The figure is the end-of-phase value averaged over the phases, against the same with no sampling network, within ±0.3 mV.
     - spec:frontend_offset as the lock now writes it (sdm_drive study, not run yet)
     - open
   * - C4
     - One 2 ms start-up transient of about 950 npn13G2 took 34 s, and the start-up rows need 60 of them, at least 34 core-minutes of the CI budget.
     - serious
     - The start-up deck is timed on a generated array first, run time is a sizing constraint, and the three starts of a point share one deck. No row or point is dropped.
     - a timed CI run on two cores (ptat_frontend, not built yet)
     - open
   * - C5
     - The error budget had no term for the resistor string and left out the dummy ring's area, and a true σ of 0.94 K reads above 1.0 K in about a quarter of fixed 40-seed sets.
     - moderate
     - The budget carries the string's area term and the dummy ring, and the design aims its predicted σ at 0.8 K or lower.
     - the error_budget study against the schematic's Monte Carlo (not made yet)
     - open
   * - M1
     - The matching check gave a site to a device by its collector net alone, so a unit whose base was cut or landed on the other base track, or whose emitter floated, still counted.
     - serious
     - A unit counts only when its collector, base and emitter are on the nets that the cell's table names for the device, and each failing terminal is named.
     - tests/test_matching.py, the cases q1_base_slit_metal1 and _metal2, q2_base_slit_metal1 and _metal2, q1_emitter_floats, q2_emitter_floats, q1_base_on_b2 and q2_base_on_b1
     - closed
   * - M2
     - An extra EmWind box merged into a window, doubling its length, still counted as one unit.
     - moderate
     - A site is a unit only if its merged window is a box of the leaf's drawn size.
     - the cases doubled_window and window_one_step
     - closed
   * - M3
     - A mirrored or turned cell failed with "leaf marks are off their terminals" although every rule held.
     - moderate
     - Terminals are found at the leaf's own C, B and E marks, so any whole-cell turn passes. A unit turned against the others fails as a rule of its own.
     - the cases pair_m0, pair_m90, pair_r90, pair_r180, pair_r270, small_array_r90, turned_unit and turned_half
     - closed
   * - M4
     - The E, B1 and B2 labels were never read, and a deleted dummy blamed a Q1 centroid that had not moved. The faults' says strings matched any ring finding.
     - moderate
     - Every net of the table must be labelled in the top cell and two table names on one net fail. A centroid finding names only the groups off the centroid that a strict majority of groups agrees on. The says strings name the finding exactly.
     - the cases port_e_missing, e_label_on_c1, dummies_8 and worst_q1, and the faults dummy_emitter_deleted and guard_ring_broken
     - closed
   * - P1
     - The pair bench lost 7 of 480 mismatch samples of seeds 1 to 12 with "timestep too small", so the stretch row read "not measured" on other draws. The collector node was held only by the device's output conductance, and a second NaN of the self-heating node after the dummies' first solve stopped gmin stepping.
     - moderate
     - The collectors are held at 1 V by sources and a capped servo on each base forces 1 uA, so the node sees the device's gm. Every sample of seeds 1 to 24 converges, and ΔVBE at every corner is unchanged.
     - tests/test_pair_bench.py, and the seed runs recorded in doc/hbt_pair.md (Bench)
     - closed
   * - G1
     - A diff pair's end dummy on the row's own diffusion has the tail node on its inner strip, so it can't have gate, source and drain on the rail, and LVS would keep it as an off device from the tail to the rail.
     - moderate
     - Where a row's sources are not on the rail, each end dummy is drawn on an Activ island of its own, Act.b from the row. The mirrors, whose sources are the rail, keep their dummies on the row's diffusion.
     - signoff lvs of nmos_diffpair and pmos_diffpair, and tests/test_mos_device.py
     - closed
   * - G2
     - pmos_mirror in five rows broke LU.a in the kit's DRC, with P+ active at its centre more than 20 um from the n-well tie.
     - moderate
     - pmos_mirror is drawn in three rows (3, 5 and 3 units), whose centre is 13.2 um from the tap.
     - signoff drc of pmos_mirror
     - closed
   * - G3
     - The mirrors' rows were stacked with gate bands and track bands of different heights, so the middle row holding the reference sat 0.855 um (nmos_mirror) and 1.131 um (pmos_mirror) off the array centroid in y.
     - serious
     - Every row is stacked at one pitch, set by the widest band, so a palindromic pattern puts the middle row on the centroid.
     - the matching check on every built cell in CI (tests/test_matching.py, test_built_mos_cell_passes)
     - closed
   * - G4
     - nwell_ring enclosed an estimate of pmos_mirror (36 x 22 um, single-finger units of 10 um²), which the drawn mirror (131 x 25 um, two-finger units of 100 um²) does not fit.
     - moderate
     - The ring is drawn around pmos_mirror's footprint, read from its generator.
     - the matching check's ring enclosure on pmos_mirror, and signoff drc of nwell_ring
     - closed
   * - G5
     - At the least gate lengths (0.45 um NMOS, 0.40 um PMOS), with four fingers a unit, the kit's DRC found gate pads under M1.d and, on the PMOS, gate contacts set across the pad instead of along it, which broke Cnt.d and Cnt.e. The signed-off cells, with L of 3.5 um and more, were not affected.
     - moderate
     - A short gate's pad grows in height to keep M1.d, and gate contacts are always laid along the gate. A variant of both pairs at the least lengths with four fingers a unit then passed the kit's DRC (a scratch run of `signoff run --only drc`, not kept in CI).
     - tests/test_mos_device.py for the finger count; the kit's DRC on the signed-off cells
     - closed
   * - S1
     - The string's joins landed on single Via1 and Via2 cuts, about 9 ohm each in the kit's extraction, and each inner port was sensed at the far end of its junction track. Extracted with wire resistance, R3 gained 174 ohm (2.1 %) against 1.9 % for the whole string, so the ratio read −0.18 % at tt and −0.20 % at ff against the ±0.1 % row. Extracted with capacitance only, the same layout read −0.0002 %.
     - serious
     - Every join lands on blocks of six cuts (3 x 2), and A and B are sensed at R3's own heads on tracks of their own, so the run to the next resistor adds to R2 or R4, where it is a far smaller part. The string is extracted with wire resistance (parasitics = "rc"). The ratio then reads +0.014 % at tt.
     - `signoff sim signoff/tiles.toml string` at every corner, on the cell extracted with wire resistance
     - closed
   * - S2
     - α = 8 matches VBE/ΔVBE of one npn13G2 unit at r = 20 only between about 100 nA (7.62) and 1 uA (8.39) a unit. At the few nA a unit that a large front-end array carries, the ratio is near 6.8 (10 nA), so μ at 27 °C moves away from one half.
     - moderate
     - None in this cell, whose counts are arguments. The modulator takes α from the front end's unit current once the sizing study sets it.
     - tests/test_alpha.py (benches/alpha.sp at 10 nA, 100 nA and 1 uA a unit)
     - open
   * - S3
     - CVBE is a single unit, so its spread against CREF is about 0.042 % (σ), and its 3σ of about 0.14 % exceeds the ±0.1 % of cmim_ratio, which is judged at the nominal draw only.
     - moderate
     - None here. The modulator's error budget must carry the capacitor spread, and two units of CVBE with 16 of CDVBE would lower it by √2 at 9 more units of area.
     - `signoff sim signoff/tiles.toml cmim --corner tt --samples 40` (cmim_spread, 0.0485 %)
     - open
   * - V1
     - nmos_mirror was drawn with L = 30 um and nmos_diffpair with fingers of 12 um, outside the L of 0.45 to 10 um and W of 0.30 to 10 um a finger for which the kit's hv MOS card states it was fitted, so both cells rested on an extrapolated model.
     - serious
     - nmos_mirror's fingers are stacks of three 10 um gates in series, with ID/gm of 201 mV at 2 uA, and nmos_diffpair's units four fingers of 6 um. Both binding rows read zero to the solver's precision at every corner, and the spreads were measured again (doc/mos_primitives.md). The matching check holds every finger of a device to the table's stack of gates.
     - tests/test_ranges.py on every schematic and extracted netlist of the nine cells, with the range read from the kit's model files, and its cases on and just past each bound and unreadable netlists; the cases mos_stack_short, mos_stack_long, mos_stack_2_against_3 and mos_stack_dummy_short in tests/test_matching.py
     - closed
   * - V2
     - A guard ring with the contacts of one side stripped passed the matching check, which asked only for some contacted tap on the ring's net. All 25 survivors of the mutant draw were this case (ring_side_uncontacted), in every cell.
     - serious
     - Every part of a ring's tap must lie within 6 um of a Cont, measured inside the tap: LU.d1 for a substrate tie and LU.d for an NWell tie, the layout rules' largest extension of a tie's Activ beyond its contact. The longest uncontacted run between two contacts of a side is then 12 um. A probe of the repair by reasoning found that contacts left without their Metal1, or on a Metal1 island joined to the rail only through the tap, still counted, so a Cont now counts only inside Metal1 joined to the ring's label by metals and vias.
     - the case ring_side_uncontacted, now failing as it should, and the cases ptap_ring_run_inside and nwell_ring_run_inside (pass), ptap_ring_run_at_limit (12.000 um, pass), and ptap_ring_run_one_step_past, nwell_ring_run_one_step_past, ptap_ring_run_outside and nwell_ring_run_outside (fail); for the Metal1, ring_metal_island_inside (11.78 um, pass) and ring_metal_island_outside (12.14 um), ring_side_metal_island and ring_side_metal_stripped (fail)
     - closed
   * - V3
     - A pair drawn ABBA over ABBA kept both centroids on the array's, so it passed, although A held all four fingers at the Activ island ends and B none (the listed miss mos_rows_not_mirrored).
     - moderate
     - Each MOS device must hold a share of the island ends equal to its share of the units, ends(A) × units(B) = ends(B) × units(A), with no tolerance.
     - the cases mos_rows_not_mirrored and mos_rows_not_mirrored_a_short (A short, then B short) and mos_ends_out_of_proportion (fail), and mos_ends_in_proportion (pass), in tests/test_matching.py
     - closed
   * - V4
     - One dummy's emitter window made 0.1 um longer in its own leaf copy stopped the check with exit 2 ("the leaf cells draw 2 sizes of emitter window") instead of naming the site, and a flattened hbt_pair printed count lines such as "Q1 unit count 0, table states 10" before its refusal.
     - minor
     - A window of another size than most leaf instances draw is no unit and fails with its place, as a MOS finger of another size does. A layout that draws EmWind but holds no leaf instance gets one line, that units are read from leaf instances so a flattened layout can't be judged, and MATCHING REFUSED with exit 2.
     - the cases own_leaf_window_long, own_leaf_window_one_step and own_leaf_window_half, and pair_flat, in tests/test_matching.py
     - closed
   * - V5
     - On seed 4242 pmirror_spread read 0.287 % (limit 0.25 %) and cmim_spread 0.0533 % (limit 0.05 %), although the default draw met both and neither had a pending row. The pair bench printed "singular matrix" on dummies in 7 of 40 samples, and the string's nominal current (9.1933 uA) lay above all 40 mismatch samples.
     - moderate
     - Every spread row is reported in its datasheet over seeds 1 to 12 and 4242 with its pooled σ, and each stretch row that misses on any seed stays on signoff/pending with both figures and their runs: all seven, of which string_spread and pair_dvbe_spread miss on every seed and nmirror_spread also in its pooled σ. The singular matrix comes from the dummies' failed first solve, and without them ΔVBE moves by at most 3.1e-8 mV. The string's shift comes from the kit's rppd mismatch model, which draws each term about one standard deviation instead of zero, and a run with the draw held at 1 reproduces it. Neither bench was at fault, and neither was changed.
     - the seed tables of doc/hbt_pair.md (Bench), doc/mos_primitives.md (Mismatch spread) and doc/passive_primitives.md (Mismatch spread), from `signoff sim signoff/tiles.toml BENCH --corner tt --samples 40 --seed N`; the stretch rows of signoff/pending, which CI prints
     - closed, with the seven stretch rows open on signoff/pending
   * - F1
     - Every npn13G2 instance leaks about 87 pA from collector to substrate at 125 °C at all three HBT corners (the review read 86 pA), which is 2.7 % of a Q1 unit at 3.2 nA, so ΔVBE rises by about 0.95 mV at 125 °C and a correction sized on tnf alone breaks the linearity row.
     - serious
     - ΔVBE(T) comes from a table of one unit on the card over its collector pin current, leakage included (src/orach_tiles/sizing/data/npn_unit.csv), and the study sweeps the Q1 current with the unit counts. At the chosen 7.8 nA a Q1 unit the leakage is 1.1 %, and the deviation after the rsil correction is 0.43 K at the worst corner.
     - tests/test_sizing.py test_leakage_term_by_hand (the table's extra ΔVBE at 3.2 nA against nf VT IL / I1, within 5 %); the study's linearity table; the core bench's linearity against the study (scripts/ptat_second_opinion.py); spec:linearity on the front end, not built yet
     - open until the front end's temperature bench runs
   * - F2
     - The ideal nf (kT/q) ln r leaves out the card's reverse Early voltage and the leakage, so ideal devices read +0.42 % to +1.43 % against array_dvbe's ±0.5 % and the sizing slope check's 1 %.
     - serious
     - The study never uses the formula. It takes VBE of each unit density from the unit table, whose ΔVBE of the 10:1 pair at 1 uA (60.9667 mV) equals a fresh two-unit run within 1 uV. array_dvbe holds the drawn array against one unit of each device in the same deck.
     - tests/test_ptat_data.py (the table against a fresh run); the core bench's slope against the study within 1 % at five corners (scripts/ptat_second_opinion.py); spec:array_dvbe with hbt_array, not drawn yet
     - open until hbt_array is drawn
   * - F3
     - A shared-source degenerated collector mirror lets mirror_unit_removed escape (the slope moves −1.05 % at r = 44), and plain resistor loads set no ratio at all.
     - serious
     - The collector load is an undegenerated sg13_hv_pmos mirror of m + 1 equal units. The study moves m to m − 1 at every corner and requires the slope to leave its row everywhere. At the chosen m = 14 (r = 56) the shift is −1.84 % at tt, and the slope lands 0.010 mV/K below the row at ff and fs, a thin margin that the schematic must confirm.
     - the study's fault table and the cases of tests/test_sizing.py just inside and past the row at every corner; the fault mirror_unit_removed, not planted yet
     - open until the fault is planted
   * - F4
     - 780 sites with their dummy ring, a string for a gain of 12, twelve mirror units and the amplifier leave about 2,250 um2 of the area row for everything else.
     - serious
     - Area is measured on cells that the package's generators draw for each candidate (string, mirror, amplifier), with the array at the leaf's pitch with a full dummy ring and hbt_pair's ring and trunk edge, stated allowances for the parts not drawn yet, and 10 % for routing. The degeneration is dropped. The chosen design holds 480 units in 572 sites and takes 46,684 um2 in all, with 22,789 um2 for the array.
     - the study's area table and the cases just inside and past 50,000 um2 in tests/test_sizing.py; spec:area against the drawn block, not built yet
     - open until the block is drawn
   * - F5
     - rppd segments of different lengths span only +178 to −220 ppm/K, and a degenerated mirror passes about 0.58 of a resistor difference, so a correction behind the mirror leaves +0.50/−0.26 K before leakage.
     - serious
     - The correction is an rsil segment inside R3 (+3,100 ppm/K against rppd's +158 ppm/K on the kit's cards), at full weight in the gain. The study sweeps its share of R3, takes its coefficient from the resistor table at all three res corners, and counts the shift it makes there in the slope's corner spread and in every fault margin. The chosen design has 11.5 % of R3 in rsil (1 x 78.03 um), which brings the deviation from 1.47 K to 0.43 K at the worst corner.
     - the study's slope and linearity table at five corners; the core bench with its drawn rsil against the study (scripts/ptat_second_opinion.py); spec:linearity and spec:slope on the front end, not built yet
     - open until the front end's temperature bench runs
   * - Z1
     - One tail sink of sg13_hv_nmos W 40 um, L 2 um at (1 + m) · IC1 needs 0.22 V of saturation voltage at ss and −40 °C (45 uA at the chosen design), where VE is only about 0.15 to 0.2 V, and one such cascode at m · IC1 needs 0.29 V at ss and 125 °C.
     - serious
     - The study counts one tail unit and one cascode for each mirror unit, each at IC1, which leaves 0.061 V of tail headroom and 0.456 V of VCE at the two points. The schematic must draw them so.
     - the study's headroom table and the cases just inside and past both limits in tests/test_sizing.py; the front end's line and temperature benches at ss, not built yet
     - open until the schematic exists
   * - Z2
     - The plan held that a diode-connected PMOS near 200 mV of ID/gm passes the collector column at ss, 125 °C and 3.0 V. With the saturation voltage taken as twice ID/gm (never under four thermal voltages), a W 20 um, L 10 um unit at 4 uA (ID/gm 0.249 V there) leaves only 0.21 V of VCE, below the card's 0.4 V.
     - serious
     - The study picks the mirror unit among W 10, 20, 30 and 40 um at L 10 um and checks the column with that rule. The chosen unit is W 20 um in two fingers at 3 uA (VSG 0.978 V there), which leaves 0.456 V of VCE.
     - the study's headroom table; the front end's benches at ss, 125 °C and 3.0 V, not built yet
     - open until the schematic exists
   * - Z3
     - Within the area row, no candidate reaches the plan's aim of 0.8 K. The chosen design's σ of the reading is 0.965 K (array 0.882 K, string 0.361 K, mirror 0.149 K), and the lowest of any candidate that holds every other constraint is 0.962 K, so a 40-sample draw of a true 0.965 K reads above 1.0 K about once in three.
     - serious
     - None within the area row. The study states the figure and the aim it misses, and the error_3sigma row stays on signoff/pending. Shrinking the allowances or the string further would trade the string term against the array term at almost no gain.
     - the study's error budget and the second opinion's 160-sample spread (scripts/ptat_second_opinion.py); spec:error_3sigma, not built yet
     - open
   * - Z4
     - Every candidate that holds all constraints has a slope at some corner, or a fault slope, within 1 % of the row's edge, which is the agreement that the schematic must show with the study. The chosen design's slope at ss and sf is 3.923 mV/K, and mirror_unit_removed leaves the row by 0.010 mV/K at ff and fs.
     - moderate
     - The study ranks candidates by broken constraints, then by such thin margins, then by σ, and reports each thin margin. The rsil length is the trim left to the schematic, which must confirm both margins.
     - the cases of thin margins in tests/test_sizing.py; the study's margin table; spec:slope and the faults, not built yet
     - open
   * - Z5
     - ngspice's default gmin of 1e-12 S moves VBE of a unit at 1 nA by 35 to 95 uV, and with the card's self-heating a single run over every temperature failed or settled on false points, so a table or bench made that way would be wrong at the unit currents of the array.
     - moderate
     - The unit table is made at gmin 1e-16 S with one ngspice run per temperature, a roughness check and a retry from a lower start, and agrees with a current-forcing servo within 0.004 uV. Benches of the array at nA must set gmin as low.
     - tests/test_ptat_data.py
     - closed
   * - Z6
     - The kit's rsil mismatch model draws its terms off-centre as rppd's does (V5): 2,000 draws of a 1 x 20 um segment average 0.097 % above the nominal value, a third of their σ.
     - minor
     - Nothing to change in the study, which uses σ only. Absolute rsil and rppd values in mismatch runs read high, so supply currents are taken from nominal runs.
     - the mean_shift_pct column of src/orach_tiles/sizing/data/resistor_spread.csv
     - closed
   * - Z7
     - A deck of the core with its 480 npn13G2 units and the loop closed by a behavioural source lost its first solve, and a sweep of VPTAT over temperature lost the array at some 5 K steps (singular matrix at the string's internal nodes, pivot not found), at different steps on different corners, with the units' self-heating on and gmin at 1e-14 S. The start-up, temperature and Monte Carlo benches of the front end will meet the same array.
     - moderate
     - The second opinion's decks sweep VPTAT up and back down through a window at each temperature, so every solve starts next to the last, keep gmin at 1e-12 S with 1e12 ohm from every node to ground, and turn the units' self-heating off, which moves ΔVBE at 27 °C by 7.3 uV. They converge at every corner and on all 160 samples. The front end's own benches must converge with self-heating on, as the card has it.
     - benches/ptat_core.sp and benches/ptat_core_mc.sp through scripts/ptat_second_opinion.py (doc/ptat_second_opinion.md); the front end's benches, not built yet
     - open until the front end's benches run
   * - Z8
     - The issue asks for the second opinions through `signoff sim`, but signoff refuses a bench that instantiates none of its configuration's cells ("bench ptat_core instantiates none of the cells hbt_pair, ptap_ring, ..."), and the core is no cell until the front end is drawn.
     - minor
     - The decks are run in plain ngspice by scripts/ptat_second_opinion.py, with the corner sections, the `.option seed` numbering (seed times 10000 plus the sample) and the supply of signoff's own run headers. No pending row is added, because no signoff item fails.
     - doc/ptat_second_opinion.md
     - closed
   * - A1
     - The plan's array, a ring of dummies inside a ptap ring, puts the collector N+ Activ of the centre units 67.710 um from a contacted substrate tie (`orach-tiles margins` on a first build), against LU.b's 20 um. The kit's DRC deck passes that build, so only the rule margins check sees it.
     - serious
     - The generator contacts the leaves' own substrate-tie frames, which abut into one p+ mesh, along every horizontal rail and joins each rail to VSS. The largest tie distance is now 2.100 um, the contacts keep 0.370 um from TRANS (npnG2.e) and the kit's DRC deck passes. hbt_pair keeps its uncontacted frames and its GDS.
     - `make margins` in CI, on hbt_array (doc/rule_margins.md)
     - closed
   * - A2
     - signoff extracts an npn13G2 cell with capacitance only, and its help states that the wires of an npn13G2 get no resistance, so array_dvbe on the extracted cell cannot see the wiring's resistance, which is part of what the layout adds.
     - moderate
     - The wiring is worked out by scripts/array_wiring.py from the generator's geometry and the kit's Magic extraction rules, and a second simulation (benches/array_wiring.sp) agrees with it within 1 %. The wiring adds 2.72 uV to ΔVBE at 27 °C, 0.0026 % of it, against the row's 0.2 %. No pending row is added, because no signoff item fails.
     - tests/test_array_wiring.py; doc/hbt_array.md
     - closed
   * - A3
     - At 125 °C the operating point of the array bench could not be solved from zero: the self-heating nodes of the 384 units of Q1 went NaN, and gmin stepping did not finish in 2 to 5 minutes.
     - moderate
     - benches/array.sp solves at 27 °C first and reaches the run's temperature in one step of a temperature sweep, with no nodeset and no initial condition. The front end's benches at 125 °C will meet the same array and need the same care.
     - spec:array_dvbe at −40, 27 and 125 °C in `signoff run signoff/tiles.toml`
     - closed for the array, open for the front end's benches
   * - A4
     - In 17 of 320 mismatch samples (seeds 1 to 8) the 7.8 nA reference unit of the array bench settled up to 99 uV away from its own value, which moves that sample's error_k by up to 0.27 K. Tighter solver tolerances cure it but leave samples 12 and 23 of signoff's default draw without an operating point.
     - minor
     - None in the bench, which keeps ngspice's defaults. The eight seeds run with the tighter tolerances move no σ by more than 0.007 K, and doc/hbt_array.md gives both sets.
     - the seed runs in doc/hbt_array.md
     - open
   * - A5
     - The sizing study's array term (0.882 K) is on the scale of the reading, 4.00 mV/K of VPTAT over the gain of 11.62, while array_spread divides by the array's own slope of 0.373 mV/K. Compared as they stand, the bench's 0.797 K would seem to beat the study by 10 %.
     - minor
     - doc/hbt_array.md rescales the study's term to 0.814 K, 2 % above the bench's pooled σ over seeds 1 to 8. array_spread misses 0.7 K on every seed and stays on signoff/pending as a stretch row.
     - the seed runs in doc/hbt_array.md; stretch:tiles:array_spread
     - closed
   * - A6
     - The kit's plain HBT sections do not declare mm_ok, and ngspice takes an unknown instance parameter without a word, so a misspelt mm_ok on the array bench's reference units would let them draw mismatch unnoticed.
     - minor
     - tests/test_array_bench.py runs the reference units under the mismatch library and holds them to their nominal values, and shows that a unit without mm_ok moves.
     - tests/test_array_bench.py
     - closed
   * - A7
     - One missing or base-emitter-shorted unit of Q1 lowers ΔVBE by 0.064 %, inside array_dvbe's ±0.2 %.
     - minor
     - None in the bench, because LVS catches it. The hbt_array datasheet states the limit.
     - signoff's LVS of hbt_array (572 devices)
     - closed
