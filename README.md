# cable-fern

cable-fern is a 1.25 Gb/s photodiode receiver front end on SKY130, built as a hard macro. It turns the current of a 0.3 pF photodiode into a 100 ohm differential output at 63 dBohm or more, runs from 1.71 to 1.89 V over -40 to 85 C, and has an active-high power-down pin with a defined wake-up. Its input is an artificial transmission line of lumped coils with m-derived (bridged-coil) end sections, ended by the input of a shunt-feedback TIA and never by a resistor.

```
 vdd                     line (coils and MIM capacitors, outside the core)
  |      +--------+     +--------+     +--------+
 PD ==in=| L1||Cb1|--+--|   L2   |--+--| L3||Cb3|==tia_in==+
 0.3 pF  +--------+  C1 +--------+  C2 +--------+    C3    |            tia_pair (core)
                                                           +-- main TIA -----> tia_out --+
                                            rep_in (C_rep) --- replica TIA --> rep_out --+
                                                                                          |
   pd --> bias (constant-gm, start-up, en/en_b) --> ib_drv, ib_loop                  driver
                                                                                    outp  outn --> 100 ohm
          offset_loop <-- senses outp/outn, sinks current at tia_in, pedestal at rep_in
```

## Results

All figures below are from the schematic (no block is drawn yet), from the whole run `make signoff` (`signoff run signoff/receiver.toml`) of this tree, whose table is `build/signoff/receiver/spec/table.md`. The line values changed once after that run; the rows it moves were run again with `signoff sim ... --corner tt` (marked "tt rerun").

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Transimpedance | >= 63 dBohm | 67.3 dBohm | 64.7 dBohm (ff_hot) | schematic, whole run |
| -3 dB bandwidth | >= 600 MHz | 1994 MHz (tt rerun) | 1772 MHz (ss_hot) | schematic, whole run |
| Low cutoff | <= 1000 kHz | 451 kHz | 660 kHz (ff_cold) | schematic, whole run |
| Input noise, 10 kHz to 1 GHz | <= 350 nA | | 171 nA (ss_hot) | schematic, whole run |
| Output offset, 3 sigma of 30 samples | within 10 mV | | 2.76 mV (ss_cold) | schematic, whole run |
| Supply power | <= 29 mW | 26.6 mW | | schematic, whole run |
| Power-down current | <= 5 uA | | 0.004 uA (ff_hot) | schematic, whole run |
| Wake-up | <= 10 us | 1.59 us | 2.26 us (ss_cold) | schematic, whole run |
| PRBS7 errors, 1.25 Gb/s | 0 | 0 | | schematic, whole run |
| PRBS5 errors | 0 | 0 | 0 (every corner) | schematic, whole run |
| Phase margin, main TIA with line | >= 45 deg | 97.0 deg (tt rerun) | 93.9 deg (ff_cold) | schematic, whole run |
| Phase margin, replica TIA | >= 45 deg | 94.7 deg | 93.3 deg (ff_cold) | schematic, whole run |
| Phase margin, offset loop | >= 45 deg | 87.6 deg | 86.9 deg (ff_cold) | schematic, whole run |
| Bias start-up, 1 and 100 us ramps | <= 5 us | 0 us | 0 us | schematic, whole run |
| Model bandwidth agreement | <= 10 % | not built | | pending |
| Eye opening, PRBS7 (stretch) | >= 60 % | 97.6 % (tt rerun) | | schematic |

The start-up time reads 0 because the core current is already within 2 % of its final value when vdd passes 95 %. The corner figures predate the last change of line values; the next whole run replaces them.

## Blocks

| Block | File | Function | Current at tt |
|---|---|---|---|
| coil | blocks/coil.spice | L with series R for Q = 8 at 1 GHz, 10 fF winding capacitance at each end | 0 |
| line | blocks/line.spice | three coils (two bridged), three MIM shunt capacitors | 0 |
| tia_pair | blocks/tia_pair.spice | main and replica TIA: cascoded nfet_01v8_lvt common source, 300 ohm poly load, Rf 2 kohm with Cf 20 fF, hvt headers, input and gain-node clamps | 6.3 mA |
| driver | blocks/driver.spice | pseudo-differential lvt pre-stage (gain 3.1) and CML stage with 50 ohm loads (gain 0.55) | 7.9 mA |
| offset_loop | blocks/offset_loop.spice | NMOS-input folded-cascode error amplifier, 4.6 pF gm-C integrator, degenerated sink at tia_in (up to 45 uA), 10 uA pedestal at rep_in | 0.03 mA |
| bias | blocks/bias.spice | constant-gm core with start-up, pd buffers for en and en_b, ib_drv (100 uA) and ib_loop (10 uA) | 0.16 mA |
| receiver | blocks/receiver.spice | top level | 14.8 mA |

Notes on the architecture as built:

- The TIA sets its own current through its load resistor (about 3 mA a copy), and its cascode bias string is internal and gated. The bias block therefore has no ib_tia output.
- The TIA outputs sit at one lvt VGS (0.78 V at tt). The driver's pre-stage is two lvt common-source devices whose gates sit at that level, so each carries a fixed fraction of the TIA input device's current, and their joined sources reach ground through the power-down footer. A PMOS-input pre-stage was dropped because pfet_01v8_lvt at its minimum L of 0.35 um has an fT near 3 GHz at gm/ID 10 (tables/gmid.md).
- The error amplifier is an NMOS-input folded cascode whose input range reaches vdd, so no resistor divider hangs from the outputs.
- The line was synthesized numerically against the pair's simulated Z_in(f) (`make line`). Z_in is 252 ohm in parallel with about 130 fF at tt, flat within 3 % to 1 GHz, so the line's middle section sits at 244 ohm rather than in the 150 to 200 ohm range first aimed at.
- The power-down clamps of the pair close on a local copy of en's complement, one buffer after en_b has opened the headers.
- `tia_fb` and `rep_fb` are the pair's feedback pins. The top level joins each to its input, and the stability bench opens the loops there.

## Using it

The project needs these tools, all present on the chip machine:

- `signoff`, the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on `signoff/pending`.
- ngspice 45 and the sky130A PDK in `$PDK_ROOT`.
- Python 3 with numpy, scipy, matplotlib and pytest (`make deps` installs them from PyPI).

Two commands do all the set-up and the work on a fresh machine:

```
make tt      # the receiver's benches at the typical corner
make ci      # tables rebuilt and compared, the project's tests, signoff run on every configuration, the pending list
```

`make ci` is the test command that `.ci/run` calls. It rebuilds the gm/ID tables from ngspice into `build/tables` and compares them with the committed ones, runs `pytest`, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the tree

| Path | Contents |
|---|---|
| blocks/ | one subcircuit a file; `receiver.spice` wires the leaf blocks |
| benches/ | ngspice decks of the sign-off rows and of the project's own rows |
| tools/ | measurements read by the benches' post steps (eye and errors, settling, loop gain, noise by source) and the line synthesis |
| tables/ | gm/ID and delay tables, generated by `tables/gmid.py` (tt at 27 C, ss at 85 C, ff at -40 C; L from 0.15 to 4 um) |
| signoff/ | `receiver.toml`, the locked `receiver.limits.toml` and `pending` |
| tests/ | pytest tests of the tools, and planted faults in `tests/faults/` |
| doc/ | design review table and design failures |
