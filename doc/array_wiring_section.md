## Wiring resistance

Signoff extracts hbt_array with capacitance only, so the resistance of its wiring is worked out by scripts/array_wiring.py. The script builds each unit's path to its port text from the array generator's constants and track and trunk positions, and takes the sheet and via resistances of the default variant of the kit's Magic extraction rules (88 mΩ per square on Metal2 to Metal4, 110 mΩ on Metal1, 9 Ω per Via1 to Via3 cut). It then builds the same array in memory and fails if any modelled run or cut is not drawn. The path starts at the leaf's pins, so the leaf's own emitter Via1 cuts are left out. The port is taken at the text in the middle of the top 1 um of each trunk.

| device | terminal | least (Ω) | greatest (Ω) | difference (Ω) |
|---|---|---|---|---|
| Q1 | base | 31.911 at (1, 19) | 89.622 at (24, 2) | 57.711 |
| Q1 | emitter | 15.271 at (2, 20) | 47.876 at (23, 1) | 32.605 |
| Q2 | base | 33.079 at (23, 19) | 87.387 at (2, 2) | 54.308 |
| Q2 | emitter | 14.704 at (1, 20) | 48.443 at (24, 1) | 33.739 |

Units are given as (column, row) of the site pattern, with the ring dummies in columns 0 and 25 and rows 0 and 21. The emitter network is shared, and its trunk carries the whole 45 uA, so every unit's emitter sits 25 to 509 uV above the E port. Almost all of that is common to Q1 and Q2, because both devices spread evenly over the rows and columns. For small drops a device's VBE at its ports rises by the mean over its units of the emitter rise and the base drop. The wiring error of ΔVBE is the difference of those means, Q2 less Q1.

| temperature | trees (uV) | deck (uV) | deck / trees | share of ΔVBE | in K |
|---|---|---|---|---|---|
| −40 °C | 2.512 | 2.506 | 0.998 | 0.0031 % of 81.84 mV | 0.0069 |
| 27 °C | 2.719 | 2.711 | 0.997 | 0.0026 % of 106.55 mV | 0.0073 |
| 125 °C | 2.975 | 2.947 | 0.991 | 0.0021 % of 144.06 mV | 0.0072 |

The trees column solves the three networks with every unit's current injected (β of 478 for Q1 and 658 for Q2 at 27 °C, from the unit table of the sizing study). The deck column comes from benches/array_wiring.sp, which the script writes. This testbench runs 480 npn13G2 units on the solved networks and the same 480 units with no wiring, with the collector-current servos of benches/pair.sp at 3 uA and 42 uA, 1 V from collector to emitter port, and hbt_typ. Of the 2.72 uV at 27 °C, 1.94 uV is the drop across the two Via2 cuts under each Q2 unit, which no other unit's current crosses. The worst-case figure, each device's largest resistance difference times its unit current summed over both terminals of both devices, is 15.08 uV (14.78 uV of it from the Q2 emitters). The metal resistance is held at its 27 °C value at every temperature, because the extraction rules give no temperature coefficient.

At these currents VBE of a unit is below the card's fitted 0.65 V except at −40 °C (Q1 0.537 V and Q2 0.643 V at 27 °C, 0.349 V and 0.493 V at 125 °C), so the figures lean on the card outside its fitted range. Both columns come from `python scripts/array_wiring.py --run`, and `--write` rewrites the deck. tests/test_array_wiring.py checks one emitter and one base path by hand and the deck against the trees within 10 %.
