# Follower loops and iz/ix over corners and source capacitance

Made by `PYTHONPATH=src .venv/bin/python doc/studies/loops.py build/design.toml` at commit 22455a6 on 2026-12-24, from the design that `make size` wrote. The decks are those of rotor_trim.loops on the prediction deck's circuit (ideal bias sources, schematic, 133 fF cap_mim_m3_1 gate to drain of x_ny and x_nx). Each loop is broken by Tian's double injection at its follower's drain, with the shunt's gate and the compensation capacitor on the load side and the other loops closed. The margin is the angle between the loop gain and -1 at the least of its unity crossings.

The sizing chooses the capacitor for 55 degrees or more over 1.5 to 6 pF at X, and the prediction check holds every loop to 45 degrees at tt 27 C at both ends of that range. The points at 0.2, 1 and 10 pF lie outside it.

## Phase margin (degrees) and unity-gain frequency (MHz)

| corner | C at X (pF) | x_y | x_x | g_z | g_ref | iz/ix -3 dB (MHz) | peaking (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 0.2 | 45.0 at 78 | 34.2 at 55 | 69.3 at 407 | 69.3 at 407 | 77.6 | 4.63 |
| tt | 1 | 55.2 at 67 | 51.7 at 48 | 69.3 at 407 | 69.3 at 407 | 52.1 | 1.70 |
| tt | 1.5 | 58.0 at 64 | 58.0 at 48 | 69.3 at 407 | 69.3 at 407 | 42.9 | 0.74 |
| tt | 2 | 59.7 at 63 | 61.6 at 49 | 69.3 at 407 | 69.3 at 407 | 35.9 | 0.21 |
| tt | 6 | 64.1 at 60 | 66.4 at 54 | 69.3 at 407 | 69.3 at 407 | 12.2 | 0.00 |
| tt | 10 | 65.1 at 59 | 66.6 at 56 | 69.3 at 407 | 69.3 at 407 | 6.9 | 0.00 |
| ss | 0.2 | 44.9 at 78 | 34.2 at 54 | 69.8 at 396 | 69.8 at 396 | 76.9 | 4.66 |
| ss | 1 | 55.2 at 66 | 51.6 at 47 | 69.8 at 396 | 69.8 at 396 | 51.6 | 1.71 |
| ss | 1.5 | 58.0 at 63 | 57.9 at 48 | 69.8 at 396 | 69.8 at 396 | 42.5 | 0.75 |
| ss | 2 | 59.7 at 62 | 61.5 at 49 | 69.8 at 396 | 69.8 at 396 | 35.5 | 0.21 |
| ss | 6 | 64.0 at 59 | 66.3 at 54 | 69.8 at 396 | 69.8 at 396 | 12.1 | 0.00 |
| ss | 10 | 65.1 at 58 | 66.5 at 55 | 69.8 at 396 | 69.8 at 396 | 6.8 | 0.00 |
| ff | 0.2 | 45.1 at 79 | 34.3 at 55 | 69.1 at 411 | 69.1 at 411 | 78.4 | 4.62 |
| ff | 1 | 55.3 at 67 | 51.7 at 48 | 69.1 at 411 | 69.1 at 411 | 52.6 | 1.70 |
| ff | 1.5 | 58.1 at 65 | 58.1 at 49 | 69.1 at 411 | 69.1 at 411 | 43.3 | 0.74 |
| ff | 2 | 59.8 at 63 | 61.7 at 50 | 69.1 at 411 | 69.1 at 411 | 36.2 | 0.21 |
| ff | 6 | 64.1 at 60 | 66.4 at 55 | 69.1 at 411 | 69.1 at 411 | 12.3 | 0.00 |
| ff | 10 | 65.1 at 60 | 66.6 at 56 | 69.1 at 411 | 69.1 at 411 | 6.9 | 0.00 |
| tt_cold | 0.2 | 44.2 at 78 | 33.8 at 54 | 68.9 at 409 | 68.9 at 409 | 77.3 | 4.75 |
| tt_cold | 1 | 54.7 at 66 | 51.2 at 47 | 68.9 at 409 | 68.9 at 409 | 52.1 | 1.79 |
| tt_cold | 1.5 | 57.5 at 63 | 57.6 at 47 | 68.9 at 409 | 68.9 at 409 | 43.0 | 0.81 |
| tt_cold | 2 | 59.3 at 62 | 61.3 at 48 | 68.9 at 409 | 68.9 at 409 | 36.0 | 0.25 |
| tt_cold | 6 | 63.8 at 59 | 66.2 at 54 | 68.9 at 409 | 68.9 at 409 | 12.4 | 0.00 |
| tt_cold | 10 | 64.9 at 58 | 66.4 at 55 | 68.9 at 409 | 68.9 at 409 | 6.9 | 0.00 |
| tt_hot | 0.2 | 45.8 at 79 | 34.4 at 56 | 72.4 at 359 | 72.4 at 359 | 78.6 | 4.54 |
| tt_hot | 1 | 55.8 at 67 | 51.9 at 49 | 72.4 at 359 | 72.4 at 359 | 52.7 | 1.60 |
| tt_hot | 1.5 | 58.6 at 65 | 58.2 at 49 | 72.4 at 359 | 72.4 at 359 | 43.3 | 0.66 |
| tt_hot | 2 | 60.2 at 63 | 61.7 at 50 | 72.4 at 359 | 72.4 at 359 | 36.1 | 0.16 |
| tt_hot | 6 | 64.4 at 60 | 66.6 at 55 | 72.4 at 359 | 72.4 at 359 | 12.2 | 0.00 |
| tt_hot | 10 | 65.4 at 60 | 66.8 at 57 | 72.4 at 359 | 72.4 at 359 | 6.8 | 0.00 |
| ss_cold | 0.2 | 44.2 at 77 | 33.8 at 54 | 69.0 at 400 | 69.0 at 400 | 76.6 | 4.76 |
| ss_cold | 1 | 54.6 at 65 | 51.2 at 47 | 69.0 at 400 | 69.0 at 400 | 51.6 | 1.79 |
| ss_cold | 1.5 | 57.5 at 63 | 57.6 at 47 | 69.0 at 400 | 69.0 at 400 | 42.6 | 0.81 |
| ss_cold | 2 | 59.3 at 61 | 61.3 at 48 | 69.0 at 400 | 69.0 at 400 | 35.7 | 0.25 |
| ss_cold | 6 | 63.8 at 58 | 66.2 at 53 | 69.0 at 400 | 69.0 at 400 | 12.2 | 0.00 |
| ss_cold | 10 | 64.8 at 58 | 66.4 at 55 | 69.0 at 400 | 69.0 at 400 | 6.9 | 0.00 |
| ss_hot | 0.2 | 45.8 at 78 | 34.3 at 55 | 73.9 at 323 | 73.9 at 323 | 77.6 | 4.55 |
| ss_hot | 1 | 55.8 at 66 | 51.7 at 48 | 73.9 at 323 | 73.9 at 323 | 52.2 | 1.62 |
| ss_hot | 1.5 | 58.6 at 64 | 58.0 at 48 | 73.9 at 323 | 73.9 at 323 | 42.8 | 0.68 |
| ss_hot | 2 | 60.3 at 62 | 61.6 at 49 | 73.9 at 323 | 73.9 at 323 | 35.7 | 0.17 |
| ss_hot | 6 | 64.5 at 59 | 66.5 at 54 | 73.9 at 323 | 73.9 at 323 | 12.1 | 0.00 |
| ss_hot | 10 | 65.5 at 59 | 66.8 at 56 | 73.9 at 323 | 73.9 at 323 | 6.8 | 0.00 |
| ff_cold | 0.2 | 44.3 at 76 | 33.8 at 53 | 68.9 at 417 | 68.9 at 417 | 75.8 | 4.78 |
| ff_cold | 1 | 54.7 at 64 | 51.1 at 46 | 68.9 at 417 | 68.9 at 417 | 51.1 | 1.79 |
| ff_cold | 1.5 | 57.6 at 62 | 57.5 at 46 | 68.9 at 417 | 68.9 at 417 | 42.2 | 0.81 |
| ff_cold | 2 | 59.4 at 61 | 61.3 at 47 | 68.9 at 417 | 68.9 at 417 | 35.3 | 0.25 |
| ff_cold | 6 | 63.9 at 58 | 66.3 at 52 | 68.9 at 417 | 68.9 at 417 | 12.1 | 0.00 |
| ff_cold | 10 | 65.0 at 57 | 66.5 at 54 | 68.9 at 417 | 68.9 at 417 | 6.8 | 0.00 |
| ff_hot | 0.2 | 45.9 at 79 | 34.6 at 55 | 71.2 at 387 | 71.2 at 387 | 78.3 | 4.52 |
| ff_hot | 1 | 55.9 at 67 | 52.0 at 49 | 71.2 at 387 | 71.2 at 387 | 52.5 | 1.60 |
| ff_hot | 1.5 | 58.6 at 65 | 58.3 at 49 | 71.2 at 387 | 71.2 at 387 | 43.1 | 0.66 |
| ff_hot | 2 | 60.3 at 63 | 61.9 at 50 | 71.2 at 387 | 71.2 at 387 | 35.9 | 0.16 |
| ff_hot | 6 | 64.5 at 60 | 66.7 at 55 | 71.2 at 387 | 71.2 at 387 | 12.1 | 0.00 |
| ff_hot | 10 | 65.5 at 60 | 66.9 at 57 | 71.2 at 387 | 71.2 at 387 | 6.8 | 0.00 |

Inside the stated range the least margin is 57.5 degrees (loop x_y, ss_cold, 1.5 pF) and the most peaking of iz/ix is 0.81 dB (ff_cold, 1.5 pF). Over every point, 0.2 pF included, the least margin is 33.8 degrees (loop x_x, ff_cold, 0.2 pF).

## Capacitor at its corners

The tt, ss and ff sections hold the MIM at its nominal value, so its own spread is taken here by drawing the nominal square of equal capacitance: 115 fF (low, parameters_cap_low.spice) for the margins and 152 fF (high, parameters_cap_high.spice) for the peaking, against 133 fF nominal, all at 1.5 pF at X.

| corner | x_y margin, low C (deg) | x_x margin, low C (deg) | peaking, high C (dB) |
|---|---:|---:|---:|
| tt | 56.3 | 59.2 | 0.90 |
| ss | 56.3 | 59.1 | 0.91 |
| ff | 56.4 | 59.2 | 0.90 |
| tt_cold | 55.9 | 58.8 | 0.98 |
| tt_hot | 56.9 | 59.3 | 0.81 |
| ss_cold | 55.8 | 58.8 | 0.98 |
| ss_hot | 56.9 | 59.1 | 0.83 |
| ff_cold | 56.0 | 58.8 | 0.98 |
| ff_hot | 56.9 | 59.4 | 0.81 |

## Gear steps

A 2 uA step into X with a 0.1 ns edge, up at 10 ns and down 150 ns later, integrated by gear with a 0.02 ns bound on the time step. Settling is to 1 % of the step, and the ripple is the peak to peak of iz over the last 20 ns of each edge's window.

| corner | C at X (pF) | edge | overshoot (%) | settles in (ns) | ripple (%) | settled |
|---|---:|---|---:|---:|---:|---|
| tt | 1.5 | up | 12.7 | 38.9 | 0.00 | yes |
| tt | 1.5 | down | 13.3 | 39.0 | 0.00 | yes |
| tt | 2 | up | 8.3 | 31.6 | 0.00 | yes |
| tt | 2 | down | 8.6 | 31.5 | 0.00 | yes |
| ss | 1.5 | up | 12.8 | 39.3 | 0.00 | yes |
| ss | 1.5 | down | 13.4 | 39.4 | 0.00 | yes |
| ss | 2 | up | 8.3 | 31.9 | 0.00 | yes |
| ss | 2 | down | 8.7 | 31.8 | 0.00 | yes |
| ff | 1.5 | up | 12.7 | 38.6 | 0.00 | yes |
| ff | 1.5 | down | 13.3 | 38.7 | 0.00 | yes |
| ff | 2 | up | 8.2 | 31.3 | 0.00 | yes |
| ff | 2 | down | 8.6 | 31.2 | 0.00 | yes |
| tt_cold | 1.5 | up | 13.0 | 39.2 | 0.00 | yes |
| tt_cold | 1.5 | down | 13.8 | 39.4 | 0.00 | yes |
| tt_cold | 2 | up | 8.5 | 31.7 | 0.00 | yes |
| tt_cold | 2 | down | 9.0 | 31.5 | 0.00 | yes |
| tt_hot | 1.5 | up | 12.4 | 38.0 | 0.00 | yes |
| tt_hot | 1.5 | down | 12.7 | 38.1 | 0.00 | yes |
| tt_hot | 2 | up | 7.8 | 31.1 | 0.00 | yes |
| tt_hot | 2 | down | 8.1 | 31.0 | 0.00 | yes |
| tt, no compensation | 2 | up | 1022.2 | inf | 1814.68 | no |
| tt, no compensation | 2 | down | 706.3 | inf | 1568.07 | no |

The step without compensation is the design with its [[capacitor]] entries removed, run to show that the bench sees the ring that the loop gain predicts.

