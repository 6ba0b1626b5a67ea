Design review findings
======================

Each finding of the design review of the first plan is kept here with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding is closed only when the part that covers it exists and runs in CI. The others name the part that will cover them and stay open.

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
     - HBT part: tests/test_matching.py (the cases under tests/cases). Resistor and capacitor parts: cases with a two-segment R3 and a shared-top-plate array, written with rppd_string and cmim_array
     - open (HBT part closed)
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
     - the bench pair and the rows pair_dvbe and pair_dvbe_3sigma in signoff/tiles.toml
     - closed
