# Insigma

Insigma is a hard macro on SKY130 that converts the current drawn through an off-chip resistive sensor into a count. The pin capacitance is the first integrator of a charge-balancing second-order delta-sigma loop. A Gm-C integrator compares the pin with its set point, and a clocked comparator decides once per clock whether a reference charge Qref = 4 pF x 0.4 V = 1.6 pC is drawn from the pin. Over a window of Tmeas the count N gives I = N·Qref/Tmeas, with a 5 uA full scale at a 4 MHz clock. On each decision a current-steering cell also removes about a quarter of Qref from the integrator and hands it back through a coupling capacitor, which keeps the loop stable for pin capacitances from 10 to 40 pF and leaves the pin average on its set point. The macro runs from 1.62 to 1.98 V and -40 to 85 C.

The inner-loop current steering follows M. Radfar, *Analog and Mixed-Signal Circuit Design for Internet of Things Applications*, PhD dissertation, University of California, Irvine, 2018, sections 2.2.6 and 2.3.5. The charge-returning steering cell, the return-to-zero switch drive and the separate reference pins are this design's own.

This release is a first cut. Every analog block exists as hand-written transistors and the whole loop counts in ngspice at every corner, but nothing is drawn yet, and the chip model and the controller's own verification are not built. What is open is listed in `signoff/pending`.

## Block diagram

```
 1.8 V --Rsens--+-- pin (Cpin 10 to 40 pF, off chip)
                |
     +----------+------------------------------+
     |          |                              |
   S_pin      S_pre (wake hold only)     integ: Gm --> vint (Cint 8 pF)
     |          |                          ^ vreflo           |      ^
  Cref top --S_set-- vdump                                    |      | Cc 8 pF
  Cref bottom <-- refcore output stage          cmp vs vrefhi |    node n --R-- vret
     ^                                            | take (RZ) |      ^
  cbuf_gm: pair A (bottom, sel), pair B (top, vreflo)         |      | sink 3.6 uA
     ^                                            +--> refcore switches, steer
  v2i: I = vreflo / Rref --> 5 uA bias per block  dec --> controller counter
```

The controller (`rtl/insigma_ctrl.sv`) drives the phase clock `ph` through a clock gate, `loop_rst` and `bias_en`, and counts `dec`. The kit's standard cells buffer every digital signal between the controller and the analog front end.

## Operation

On each rising edge of `ph` the comparator latches `vint` against `vrefhi`. Its `take` output rises only when the latch has resolved to 1 and is cleared while `ph` is low, so no switch ever acts on an old decision. While `take` is high, Cref's top plate is on the pin, the buffer moves its bottom plate until the voltage across Cref is 0 V, and Qref leaves the pin whatever the pin voltage is. The steering sink pulls 3.6 uA from node n for the same time. While `ph` is low the top plate returns to `vdump` and the buffer restores 0.4 V across Cref.

When `en` rises, the controller synchronises it over two clock cycles, turns the bias on and holds the loop for 24 cycles with `loop_rst` (pin precharged to `vdump`, `vint` and node n held, latches cleared). It then lets the loop run for 32 cycles and starts the first window 14.5 us after `en`. Windows of `window` cycles follow back to back. At the end of each, `count` takes the number of decisions and `done` pulses for one cycle. `ready` stays high while `count` holds a valid window. When `en` falls, a window in progress is abandoned, every pin switch opens and the bias turns off, so the pin floats to the sensor supply and no sensor current flows. `window` = 0 holds the counter, and a count above 65535 saturates.

## Ports

| Port | Direction | Function |
|---|---|---|
| `pin` | analog | sensor connection, 10 to 40 pF off chip |
| `vrefhi` | analog in | 0.75 V, upper reference and comparator threshold |
| `vreflo` | analog in | 0.35 V, lower reference, pin set point and bias reference |
| `vdump` | analog in | 0.35 V, absorbs the top plate's charge on every restore and the precharge at wake |
| `vret` | analog in | 0.75 V, return level of the steering resistor |
| `vdd`, `vss` | supply | analog supply, 1.62 to 1.98 V |
| `vdig` | supply | standard-cell supply |
| `clk` | in | conversion clock, 4 MHz |
| `rst_n` | in | asynchronous reset of the controller, active low |
| `en` | in | enable, asynchronous |
| `window[15:0]` | in | window length in clock cycles |
| `count[15:0]` | out | decisions in the last complete window |
| `done` | out | one-cycle pulse when `count` is updated |
| `ready` | out | `count` holds a valid window |

The levels of `vdump` and `vret` set no figure. The reference pins must be fed through at most the source impedances below, which are those the benches were run with.

| Pin | Current it carries | Source impedance in the benches |
|---|---|---|
| `vrefhi` | gate current, the charge that sets `vint` during the wake hold, and the buffer's input mux charge (12 nA average at 5 uA) | 1 kOhm |
| `vreflo` | gate current and the same mux charge in return (-12 nA average at 5 uA) | 1 kOhm |
| `vdump` | up to 6.4 uA average at full scale, switched each period | 100 Ohm, and 1 kOhm in the R3 run |
| `vret` | 1.3 uA average at 5 uA through the steering resistor | 100 Ohm |

The mux charge through 1 kOhm on each of `vrefhi` and `vreflo` moves Qref by 24 uV in 0.4 V (0.006%) at full scale. The rows `vrefhi_load` and `vreflo_load` hold each average within 40 nA. The currents are from `loop_pin` at tt (`signoff sim signoff/insigma.toml loop_pin --corner tt --samples 0`).

## Results

Every figure below is from the schematic (kit models, junction areas and estimated wire loads, no layout). They come from `.ci/run` on a clean clone of commit b02ada3 on 2026-12-22, whose `signoff run signoff/insigma.toml` ran each bench at the three corners of the specification and the mismatch rows on 10 fixed-seed samples at tt. The corners are tt (1.8 V, 25 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| `count_ratio`, N(4 uA)/N(2 uA) | 1.94 to 2.06 | 2.013 (159/79) | 2.000 (142/71) | 2.000 (180/90) | `loop_count` |
| `count_4u_typical` | 156 to 164 | 159 | | | `loop_count` |
| `pin_deviation`, mV | +-15 | -0.36 | 0.18 | -0.38 | `loop_pin` |
| `pin_deviation_mismatch`, mV, 10 samples | +-15 | -3.16 to 2.61 | | | `loop_pin` |
| `buffer_phase_margin`, deg | 55 min | 63.0 | 60.3 | 58.7 | `buffer_ac` |
| `v2i_phase_margin`, deg | 60 min | 94.5 | 99.3 | 91.2 | `v2i_ac` |
| `v2i_startup`, us, -40 C / 85 C | 5 max | 1.40 / 1.52 | 1.46 / 1.71 | 1.24 / 1.32 | `v2i_start` |
| `wake_to_valid`, us | 20 max | 14.50 | 14.50 | 14.50 | `wake` |
| `powerdown_current`, uA | 1 max | | | 0.626 | `powerdown` |
| `active_current`, uA | 500 max | 349 | | | `loop_pin` |
| `model_agreement`, `inl`, `inl_stretch` | | not built | | | model |
| `logic_bench`, `logic_reset`, flow rows | | not built | | | controller |

The counts in 256 cycles follow Qref, which moves with the MIM corner (1601 fC at tt, 1806 fC at ss_cold, 1416 fC at ff_hot in `qref_slope`). The two-point trim removes this.

The project's own rows come from the design review (`doc/design_review.rst`):

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| `buffer_dc_gain`, phase 1, dB | 60 min | 77.0 | 77.4 | 73.6 | `buffer_ac` |
| `buffer_restore`, uV | 100 max | 43.6 | 44.7 | 88.9 | `buffer_op` |
| `buffer_restore_mismatch`, uV, 10 samples | 100 max | 2.5 to 106.0, missed | | | `buffer_op` |
| `qref_slope`, fC | 4 max | 3.27 | 2.01 | 3.47 | `qref_slope` |
| `rz_charge`, fC | 2 max | 0.0008 | 0.0039 | 0.0015 | `rz_charge` |
| `steer_return`, fC | 0.1 max | 0.0060 | 0.0116 | 0.0032 | `steer_charge` |
| `comparator_resolve`, ns | 10 max | 0.57 | 1.18 | 0.41 | `cmp_delay` |
| `steer_return_mismatch`, fC, 10 samples | 0.1 max | 0.0058 to 0.0062 | | | `steer_charge` |
| `integrator_gm`, uS | 14 to 26 | 19.76 | 20.17 | 19.69 | `integ_gm` |
| `vrefhi_load`, nA | +-40 | 11.8 | 9.6 | 14.8 | `loop_pin` |
| `vreflo_load`, nA | +-40 | -11.8 | -9.6 | -14.8 | `loop_pin` |

Supply current while converting 5 uA at tt is 349 uA. A top-level run of one converter (`loop_pin`, 80 us, that is the wake and one 256-cycle window) took 151 s of CPU time on one core at tt, within the 5-minute budget, timed around `signoff sim signoff/insigma.toml loop_pin --corner tt --samples 0`. `loop_count` runs two converters in one process and took 349 s in the same way. The whole `.ci/run` took 16 minutes on 8 cores (92 CPU minutes).

## Building and testing

The project needs:

- `signoff`, the sign-off command that judges the project. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.
- ngspice 45 with its d_cosim Icarus bridge (`ivlng.so`, `ivlng.vpi`)
- Icarus Verilog 13
- the SKY130 PDK under `$PDK_ROOT` (sky130A with sky130_fd_pr and sky130_fd_sc_hd)
- GNU make

The test command is

```
signoff run signoff/insigma.toml
```

which `make test` runs after building the controller. `.ci/run` installs what is missing, builds everything from source, runs that command on each configuration in `signoff/` and prints `signoff/pending`. To run one bench at one corner while working:

```
make loop_pin CORNER=ss_cold
```

The design-review runs are `make review-r2`, `review-r3`, `review-r6` and `review-r8`.

## Layout of the repository

| Path | Contents |
|---|---|
| `analog/` | one subcircuit a file: `v2i`, `cbuf_gm`, `refcore`, `integ`, `cmp`, `steer`, and the parents `cbuf` and `afe` |
| `rtl/` | controller |
| `benches/` | ngspice decks, the standard-cell and d_cosim wrapper (`chip.spice`), the bench references |
| `signoff/` | sign-off configuration, the copy of the locked limits, `pending` |
| `tests/faults/` | planted faults |
| `doc/` | design review and design failures |

The plan names the steering resistor's return `vrefhi`. This design returns it to its own pin, `vret`, so that `vrefhi` carries gate current only (case R9 of the design review). `refcore` also has `sel` and `ib` ports beyond those of the plan, for the buffer's input mux and its own bias.
