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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), from one run of `signoff run signoff/biax_tier.toml` on the circuits of this commit. The hold rows are from `signoff sim signoff/biax_tier.toml holdopen` at the four corners and phases, and the clamp ramp row from `signoff sim signoff/biax_tier.toml startup` at the four corners. The stream's CLK phase is 3.2 ns after each bit boundary, the middle of the error-free window of 3.0 to 3.4 ns found at tt by `signoff sim signoff/biax_tier.toml stream --corner tt --at clk_phase=...` in 0.1 ns steps from 2.9 to 3.6 ns and at 3.8 ns (2.9 and 3.5 ns decided every bit wrong), the runs that `make phase` makes. The window was not swept at the other corners yet. The lock's corners are tt (driver 1.80 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 85 C) and ff_cold (1.98 V, -40 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Rail minimum through the stream (V) | at least 1.22 | 1.289 | 1.169 | 1.168 | 1.294 | met at tt and ff_cold |
| Rail maximum through the stream (V) | at most 1.38 | 1.361 | 1.262 | 1.261 | 1.349 | met |
| Rectifier peak from carrier-on (V) | at most 1.95 | 1.901 | 1.656 | 1.336 | 1.948 | met |
| Bit errors over the coil | 0 | 0 in 158 | 0 in 56 | 0 in 62 | 0 in 175 | met |
| Bits compared | at least 127 | 158 | 56 | 62 | 175 | met at tt and ff_cold |
| Carrier-on to reset release (ns) | at most 300 | 206 | 612 | 589 | 136 | met at tt and ff_cold |
| First bit after release correct | 1 | 1 | 1 | 1 | 1 | met |
| Reservoir average after release (V) | | 1.769 | 1.261 | 1.270 | 1.753 | printed |
| Rectifier switch stress (V) | at most 1.95 | 2.294 | 2.059 | 1.750 | 2.404 | missed |

| Row | Limit | Result over the corners | Status |
|---|---|---|---|
| Loopback errors, read on the scan pins | 0 | 0 at every corner, 135 to 146 bits checked | met |
| Test-mode release (ns) | at most 300 | 36 to 79 | met |
| Offset sigma, 30 seeds (mV) | at most 8 | 4.17 to 5.08 (tt worst) | met |
| Rail under mismatch, 3 sigma of 30 seeds, tt (V) | 1.22 to 1.38 | 1.292 to 1.311 | met |
| Reservoir with the clamp sinking 5 mA, mean plus 3 sigma, tt (V) | at most 1.95 | 1.727 to 1.770 | met |
| Settled rail above the POR release point, 30 seeds, tt (V) | above 0 | 0.111 to 0.155 | met |
| Quiescent current, tt (uA) | at most 180 | 120 | met |
| VREF pin current, tt (uA) | | 0.012 | printed |
| Regulator phase margin, 50 uA and 0.8 mA (deg) | at least 45 | 63.7 to 70.8 | met |
| Clamp phase margin (deg) | at least 45 | 68.7 to 72.6 | met |
| Bias start-up, fast and slow ramps (ns) | at most 100 | 25.9 to 60.2 | met |
| Clamp under an 85 mV/ns ramp, main bias off (V) | at most 1.95 | 2.02 to 2.10 | missed |
| Rectifier idle current, carrier off at 1.95 V (uA) | at most 5 | 1.90 to 3.16 | met |
| First bit after the input hold opens, four carrier phases | 1 | 1 at every corner and phase | met |
| Input residual when the hold opens (mV) | within 10 | -4.18 to 4.46 | met |
| Power delivered at 1.30 V, tt, 1.98 V driver (mW, stretch) | at least 1 | 2.32 | met |
| BER at the slow corners (model) | at most 1e-9 | | not built |
| Logic bench and flow rows | | | not built |

Rows that are not met stand in `signoff/pending` with their reason and best figure, and CI prints that list.

## Setting up

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with its d_cosim Icarus interface, Icarus Verilog, Yosys with `read_slang`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a run that ends `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

    make sim CORNER=tt TEMP=27 VTX=1.8     # whole receiver over the coil, 127-bit PRBS-7 stream
    make test                              # synthesises the logic, then runs the pytest suite

`make corners` runs every bench at the four corners, `make mc` the mismatch benches with 30 seeds, `make testmode` the production loopback at every corner, and `make phase` sweeps the CLK phase of `stream` and prints the bit errors at each step. `.ci/run` installs what it uses, builds the logic from source, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block and the top level `biax_rx` |
| rtl/ | the test-mode logic in SystemVerilog |
| flow/ | the Yosys script that maps the logic onto sky130_fd_sc_hd, and the logic's timing constraints for the place-and-route flow |
| benches/ | ngspice decks, the transmit link, the load sink and the logic views the decks use |
| biax/ | Python: PRBS-7, the transmit stimulus, the gate netlist converter and the measurements of `stream` and `testmode` |
| tests/ | pytest suite, with the logic's loopback testbench in tests/logic/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | the design review table and the design failure notes |
