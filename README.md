# biax-tier

biax-tier is a receiver hard macro in SKY130 (1.8 V devices) for the upper tier of a wirelessly stacked image-sensor module. A continuous 1 GHz BPSK carrier crosses one pair of coupled on-chip coils (k = 0.36). Its constant envelope is rectified into a reservoir and regulated into a 1.30 V rail for a 0.5 mA load, and its phase carries 250 Mb/s, recovered by a StrongARM sense amplifier clocked at the peak of the last carrier cycle of each bit. One coil both powers the tier and carries its data.

```
  bench (lower tier)                     biax_rx
  BPSK H-bridge ── Ct ── TX coil
                            )  k = 0.36
                          RX coil ── RXP, RXN ─┬─ tuning cap
                                               ├─ rectifier ── VRECT ─┬─ reservoir, clamp, bias
                                               │                      └─ LDO ── VRAIL ─┬─ load, C_out
                                               │                                       └─ POR ── RAIL_OK
                                               └─ coupling ── StrongARM, SR latch ── DOUT
                                                      ▲              ▲
                                                  injector          CLK
                                                      ▲
                               logic on VRAIL: PRBS-7 generator, checker, 8-bit counter, scan
```

## Results

Each figure below names the run that made it. The receiver's figures are from the schematics of the power blocks, the injector and the logic (transistors with junction areas and estimated wire loads) and from the netlist of the drawn sense-amplifier core that signoff extracts from `build/layout/sense_amp.gds` in the same run. The lock's corners are tt (driver 1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C, resistors and capacitors high) and ff_cold (1.98 V, -40 C, low). The stream's CLK phase is 2.9 ns after each bit boundary, the middle of the slow corners' error-free window (see below).

Whole receiver over the coil, from `signoff sim signoff/biax_tier.toml stream --corner tt,ss_cold,ss_hot,ff_cold --at clk_phase=2.9n,3.0n,3.1n` (the 2.9 ns runs, extracted core and schematic power blocks and logic):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Margin | Status |
|---|---|---|---|---|---|---|---|
| Rail minimum after release (V) | at least 1.22 | 1.283 | 1.288 | 1.281 | 1.288 | 61 mV (ss_hot) | met |
| Rail maximum after release (V) | at most 1.38 | 1.342 | 1.340 | 1.360 | 1.345 | 19.8 mV (ss_hot) | met |
| Rectifier peak from carrier-on (V) | at most 1.95 | 1.627 | 1.637 | 1.647 | 1.686 | 264 mV (ff_cold) | met |
| Bit errors over the coil | 0 | 0 in 171 | 0 in 157 | 0 in 150 | 0 in 184 | | met |
| Bits compared | at least 127 | 171 | 157 | 150 | 184 | | met |
| Carrier-on to reset release (ns) | at most 300 | 152 | 211 | 237 | 101 | 63 ns (ss_hot) | met |
| First bit after release correct | 1 | 1 | 1 | 1 | 1 | | met |
| Rectifier switch stress (V) | at most 1.95 | 1.885 | 1.827 | 1.891 | 1.897 | 53 mV (ff_cold) | met |
| Reservoir minimum after release (V) | at least 1.45 | 1.515 | 1.570 | 1.453 | 1.583 | 3 mV (ss_hot) | met |
| Reservoir average after release (V) | | 1.588 | 1.612 | 1.577 | 1.647 | | printed |

DOUT settles 1.5 to 2.0 ns after the rising CLK edge, and a decision that follows a phase reversal from 1 to 0 is the slowest (1.50, 1.90, 1.86 and 1.19 ns at tt, ss_cold, ss_hot and ff_cold in the same runs, read from the waveforms). The logic and the stream's measurement take DOUT on the falling edge, 2.0 ns after the rising one, so at ss_cold the drawn core meets it with 100 ps to spare at 2.9 ns, and with 20 ps at 3.0 ns. The rail's maximum at ss_hot comes 180 ns after release, when the clamp's trim raises the reservoir, and the reservoir's minimum 5 ns after release, while the clamp still holds its untrimmed level for 85 C. That rail maximum leaves 19.8 mV under the window's top, 0.2 mV short of the 20 mV aimed for: a smaller compensation capacitor in the regulator gave 26.7 mV but only 49 deg of loop margin at ff_cold (Design failures, "Quiescent current with the memory removed").

![Start-up at ff_cold](doc/startup_ff_cold.png)

The plot is drawn by `make plots` from the waveforms of a fresh `stream` run at ff_cold with the bench's 2.9 ns phase (`signoff sim signoff/biax_tier.toml stream --corner ff_cold`, extracted core). The reservoir passes 1.5 V 15 ns after carrier-on and is caught by the shunt clamp at its own level, about 1.63 V at -40 C, by 30 ns, with no relaxation cycle. The small dips are the phase reversals. The rail is soft-started, and RAIL_OK rises at 101 ns.

### CLK phase window

The window was swept on the extracted core by `signoff sim signoff/biax_tier.toml stream --corner tt,ss_cold,ss_hot,ff_cold --at clk_phase=2.8n` and the 2.9 to 3.1 ns runs above, in 0.1 ns steps, the runs that `make phase` makes over its wider range. Phases under 2.8 ns and over 3.1 ns were not run on this core.

| Corner | Bit errors at 2.8 / 2.9 / 3.0 / 3.1 ns | Error-free window |
|---|---|---|
| tt | 0 / 0 / 0 / 0 | at least 2.8 to 3.1 ns |
| ss_cold | 0 / 0 / 0 / 35 | 2.8 to 3.0 ns |
| ss_hot | 0 / 0 / 0 / 1 | 2.8 to 3.0 ns |
| ff_cold | 0 / 0 / 0 / 0 | at least 2.8 to 3.1 ns |

The slow corners close the window at 3.1 ns, where a 0 after a 1 reaches DOUT after the falling edge that captures it. The bench's 2.9 ns lies in the middle of the window that every corner shares.

### Blocks and special cases

Every figure in this table is from `signoff run signoff/biax_tier.toml` in `.ci/run` on a clean clone of fb852bf, whose benches hold the extracted core where they contain it. C is each of tt, ss_cold, ss_hot and ff_cold, the bench column names the run inside it, and the netlist column says which benches hold the drawn core's extracted netlist (`signoff sim signoff/biax_tier.toml BENCH --corner C` gives the same run by itself).

| Row | Limit | Result over the corners | Bench | Netlist | Status |
|---|---|---|---|---|---|
| Loopback errors, read on the scan pins | 0 | 0 at every corner, 147 to 151 bits checked | `testmode` | extracted core, schematic elsewhere | met |
| Test-mode release (ns) | at most 300 | 16.6 to 30.1 | `testmode` | extracted core, schematic elsewhere | met |
| Offset sigma, 30 seeds (mV) | at most 8 | 3.74 (tt), 3.67 (ss_cold), 4.00 (ss_hot), 3.55 (ff_cold), every sample flipping within ±50 mV | `offset --samples 30` | extracted core, schematic elsewhere | met |
| First bit after the input hold opens, four carrier phases | 1 | 1 at every corner and phase | `holdopen` | extracted core, schematic elsewhere | met |
| Input residual when the hold opens (mV) | within 10 | -3.15 to 4.11 | `holdopen` | extracted core, schematic elsewhere | met |
| Quiescent current, tt (uA) | at most 180 | 175.3 | `quiescent` | extracted core, schematic elsewhere | met, 4.7 uA margin |
| VREF pin current, tt (uA) | | 0.018 | `quiescent` | extracted core, schematic elsewhere | printed |
| Rail under mismatch, 3 sigma of 30 seeds, tt (V) | 1.22 to 1.38 | 1.290 to 1.310 | `regulation --samples 30` | schematic | met |
| Settled rail above the POR release point, 30 seeds, tt (V) | above 0 | 0.053 to 0.075 | `regulation --samples 30` | schematic | met |
| Reservoir with the clamp sinking 5 mA, 3 sigma of 30 seeds, tt (V) | at most 1.95 | 1.603 to 1.618 | `regulation --samples 30` | schematic | met |
| Rail with VRECT at 1.45 and 1.65 V (V) | 1.22 to 1.38 | 1.297 to 1.300 | `regulation --at vrect=1.45,1.65` | schematic | met |
| Rail droop after a 100 mV, 1 ns reservoir step (mV, stretch) | | 14.4 (ff_cold) to 44.4 (ss_hot) | `regulation` | schematic | printed |
| Regulator phase margin, 50 uA and 0.8 mA (deg) | at least 45 | 60.6 to 69.3 at the corners' vrect, 63.3 to 72.8 with VRECT at 1.45 and 1.65 V | `stability` | schematic | met |
| Clamp phase margin, 0.5 and 5 mA (deg) | at least 45 | 48.5 (ss_cold) to 57.0 | `stability` | schematic | met |
| Clamp under an 85 mV/ns ramp, main bias off (V) | at most 1.95 | 1.633 to 1.693 | `startup` | schematic | met |
| Bias start-up, fast and slow ramps (ns) | at most 100 | 20.8 to 46.4 | `startup` | schematic | met |
| Rectifier stress with the reservoir held at 1.6 V (V) | at most 1.95 | 1.785 to 1.876 (tt) | `rectifier` | schematic | met |
| Rectifier idle current, carrier off at 1.95 V (uA) | at most 5 | 1.99 to 4.05 | `rectifier` | schematic | met |
| Rectifier current with the reservoir held at 1.6 V (mA) | | 1.84 (ss_hot) to 5.23 (ff_cold) | `rectifier`, read from its log | schematic | printed |
| Power chain from a link stand-in, release (ns) | at most 300 | 101 to 257 | `sequence` | schematic | met |
| Power chain from a link stand-in, rail after release (V) | 1.22 to 1.38 | 1.282 to 1.353 | `sequence` | schematic | met |
| Power delivered at 1.30 V, tt, 1.98 V driver (mW, stretch) | at least 1 | no figure: the bench's measure found no point where the rail falls to 1.22 V within its load ramp to 3 mA | `power` | extracted core, schematic elsewhere | not measured |
| BER at the slow corners (model) | at most 1e-9 | | | model | not built |
| Logic bench and flow rows | | | | | not built |

The stream figures above are from `signoff sim` runs of the same circuits and equal the clean-clone run's values.

The drawn core has its own configuration, `signoff/sense_amp.toml`, of kind analog, with DRC, LVS and the offset row at tt on the extracted netlist. The clean-clone run of `.ci/run` on fb852bf ended `signoff run signoff/sense_amp.toml` with SIGNOFF PASS: zero DRC errors, an LVS match, the extraction and the offset row met at tt. The layout is 60 x 56.75 um (3,405 um2) and is drawn by `layout/sense_amp.py`, which `make layout` runs.

![Sense-amplifier core](doc/sense_amp_layout.png)

Each bench was also run once outside the lock's corners, at crossings of process, temperature, passives and driver supply. doc/corners.rst gives every figure with its command. Every row was met at every crossing it was run at, on the circuits of this commit. The first pass had found the rectifier's switch stress over 1.95 V at the two hot crossings (1.985 V at ff and 85 C with a 1.62 V driver), which the rectifier's gate floors removed (1.859 V there now).

Every row that is built is met at every locked corner, and the stretch row for delivered power has no figure (see the table above). The link model with its BER row, the logic's own bench and flow, the planted faults and the datasheet are not built yet and stand in `signoff/pending` with their reason, and CI prints that list.

## Setting up

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with its d_cosim Icarus interface, Icarus Verilog, Yosys with `read_slang`, Magic, Netgen, KLayout with its Python module (found through `$PYTHON_EXE`), Python 3 with NumPy and pytest (Matplotlib for `make plots`), and `signoff`, the project's sign-off command. Only a run that ends `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

    make sim CORNER=tt TEMP=27 VTX=1.8     # whole receiver over the coil, 127-bit PRBS-7 stream
    make test                              # synthesises the logic, then runs the pytest suite

`make layout` draws the sense-amplifier core into build/layout/sense_amp.gds and writes doc/sense_amp_layout.png from it. Every target that simulates the receiver makes the layout first, because the configuration simulates the core's extracted netlist. `make corners` runs every bench at the four corners, `make mc` the mismatch benches with 30 seeds, `make testmode` the production loopback at every corner, `make phase` sweeps the CLK phase of `stream` at every corner and prints each corner's error-free window, `make plots` redraws doc/startup_ff_cold.png from a fresh `stream` run at ff_cold, and `make crossed` runs the benches at the crossings of doc/corners.rst. `.ci/run` installs what it uses, builds the logic and the layout from source, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block and the top level `biax_rx` |
| layout/ | the klayout.db script that draws the sense-amplifier core |
| rtl/ | the test-mode logic in SystemVerilog |
| flow/ | the Yosys script that maps the logic onto sky130_fd_sc_hd, and the logic's timing constraints for the place-and-route flow |
| benches/ | ngspice decks, the transmit link, the load sink, the logic views the decks use, and the configuration of the crossed corners |
| biax/ | Python: PRBS-7, the transmit stimulus, the gate netlist converter, the measurements of `stream` and `testmode`, the phase window and the plots |
| tests/ | pytest suite, with the logic's loopback testbench in tests/logic/ |
| signoff/ | the receiver's and the core's configurations, the copies of the locked limits and the pending list |
| doc/ | the design review table, the design failure notes, the crossed corners and the plots |
