# ceres-twostep

ceres-twostep is a 7-bit, 50 MS/s two-step SAR ADC IP on SKY130 (sky130A, 1.8 V devices, sky130_fd_sc_hd
cells) for the baseband of a low-power radio receiver. Three stage-1 channels take two MSBs each and keep
their residue on their own top plate. Two 5-bit stage-2 arrays, Up and Down, alternate between samples and
are switched onto the free port of the comparator that took the sample's MSBs. One comparator therefore
decides all seven bits of a sample, and no amplifier stands between the stages. A code appears every three
clocks of a 150 MHz clock, nine clocks after its sample, with DVALID. The input is single-ended, 0.3 to
1.5 V, with VREF1 = 1.2 V and VREF2 = 0.3 V.

This first cut is the whole converter as schematic transistors with its control logic. Nothing is drawn
yet.

## Block diagram

```
            VREF1 ──┬──────────────── VCM (own branch, 20 pF)
                    │                   │
VIN ──┬── stage-1 channel 0 ── TOP0 ─── port-1 path ── Q0 ─┐
      ├── stage-1 channel 1 ── TOP1 ─── port-1 path ── Q1 ─┼─ comparators 0..2 ── SR latches ── cmp[2:0]
      └── stage-1 channel 2 ── TOP2 ─── port-1 path ── Q2 ─┘        ▲                              │
            (2-bit arrays, Hi0..2)                                 P0..2                           │
                                                                    │                              ▼
VREF2 ── stage-2 Up ───┐                                            │                     ceres_control
VREF2 ── stage-2 Down ─┼─ port mux (Hi, Up, Down to each P) ────────┘                     (SystemVerilog)
                       │                                                                        │
CLK ── CLKB (one inverter, releases all top plates and Hi) ── CLKI (stage-2 releases)     DOUT[6:0], DVALID
```

| Block | File | Contents |
|---|---|---|
| comparator | spice/ceres_comparator.spice | double-tail dynamic latch, NMOS input pair, one per channel |
| port mux | spice/ceres_port_mux.spice | nine stacked low-Vt transmission-gate paths, port-1 replica paths, dummy ends on Hi, 100 fF on each comparator input |
| release cell | spice/ceres_release.spice | 27 um low-Vt PMOS to VCM with a half-width dummy, the same cell for top plates, Hi and stage-2 tops |
| stage 1 | spice/ceres_stage1.spice | 16, 8 and 8 units of cap_mim_m3_1 (MSB, LSB, offset), low-Vt input gates, break-before-make drivers, Hi of 32 units |
| stage 2 | spice/ceres_stage2.spice | 16, 8, 4, 2, 1 and 1 units, NMOS bottom switches to VREF2 and VSS, latched release |
| core | spice/ceres_core.spice | the blocks above, clock gates, decision latches, reference decoupling, estimated wire loads |
| control | rtl/ceres_control.sv | sequencer, SAR registers, Up/Down rotation, output register, reset synchroniser |

## Results

Figures come from the schematic (with junction areas and estimated wire loads), mismatch off unless a
row says otherwise. "Run" names the command that made the figure. No figure here comes from an extracted
layout or from the model, because neither exists yet.

The figures below are from one `signoff run signoff/ceres.toml` (CI) unless the run column names a
`signoff sim` run. A row's figure is its worst value over the corners and draws that the row names.

| Row | Limit | Figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| sine_tt | at most 1 LSB | 1 LSB | tt | schematic | CI | met |
| sine | at most 1 LSB | 1 LSB at tt and ss, 2 LSB at ff | tt, ss, ff | schematic | CI | pending: at ff the codes sit 0.67 LSB high on average |
| power | at most 0.8 mW | 0.478 mW | tt | schematic | CI | met (controller not included, reported with the flow) |
| stage_shift | within 2 mV | 2.53 mV with mismatch off; 3.47 mV worst of 2 draws | tt | schematic | `signoff sim ... mismatch --corner tt --samples 0` and `--samples 2` | pending: above the limit after three recorded attempts; the 30-draw corners were not obtained (see below) |
| offset_sigma | at most 4 mV sigma | 2.78 mV, sigma of 2 draws | tt | schematic | `signoff sim ... mismatch --corner tt --samples 2` | not yet judged on 30 draws at three corners (see below) |
| decision_time | at most 1.5 ns | 1.157 ns | ss, 85 C (and -40 C) | schematic | CI | met |
| input_noise (stretch) | at most 0.8 mV | 0.297 mV, an estimate from .noise | ff | schematic | CI | met |
| dnl_63 | within 0.5 LSB | 1.73 LSB at ff (0.89 to 1.73 on all pairs); 0.75 LSB at tt, 0.56 LSB at ss, on the pairs of the first three samples after reset; -0.19 to -0.05 LSB on the later pairs | tt, ss and ff | schematic | CI, and `signoff sim ... dnl --corner ff` | pending |
| dnl_64 | within 0.5 LSB | -0.70 LSB at ff; 0.52 LSB at tt and ss (channel 2, Down) | tt, ss and ff | schematic | CI, and `signoff sim ... dnl --corner ff` | pending |
| sndr | at least 40 dB | none | | model | | pending: the model is not built yet |
| sndr_raw (stretch) | at least 38 dB | none | | model | | not built yet, with the model |
| agreement | at most 1 LSB | none | | model and schematic | | pending: the model is not built yet |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | | | | pending: the logic bench is not built yet |
| setup and hold slack (slow, fast), route_drc, route_antenna | 0 ns or more, 0 violations | none | | | | pending: the flow is not built yet |
| controller_power (stretch) | reported | none | | | | not built yet, with the flow |

Rows of the project's own, in `signoff/ceres.toml`:

| Row | Limit | Figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| aperture | at most 0.5 ns | 0.434 ns at tt, 0.513 ns at ss, 0.387 ns at ff | tt, ss, ff | schematic | CI | pending at ss |
| channel_skew | at most 20 ps | 12.5 ps | ss | schematic | CI | met |
| reference_at_decision | at most 1 mV | 0.271 mV | tt | schematic | CI | met |
| input_gate_spread | at most 152 ohm | 129 ohm | ss | schematic | CI | met |
| residue_droop | at most 0.5 mV | 0.016 mV | ff | schematic | CI | met |
| port_droop | at most 0.5 mV | 0.006 mV | ff | schematic | CI | met |
| port_settling | at most 2.3 ns | 1.59 ns | ss | schematic | CI | met |

The last whole CI run (commit bda3a8d) did not reach SIGNOFF OPEN. In that run 60 of the 90 mismatch draws
stopped on their bracket check, the muxpath droop of 0.006 mV was refused as a figure that seemed to lack
its unit's prefix (the bench now lists it as printed), because the threshold searches started from 12 mV each side at VIN, and
the dnl bench at ff stopped on its bracket check for the first use of the Down array. So offset_sigma,
stage_shift and the dnl rows were not judged over their corners and draws there. Both brackets were
widened afterwards (48 mV at VIN, 3 LSB), and the whole of CI has not been run since. The mismatch figures
above come from `signoff sim` runs of the widened bench.

![Codes of the tt sine against the ideal quantizer](doc/sine_tt.png)

`doc/sine_tt.png` is drawn by `doc/plot_sine.py` from the sine run's `sine.dat` at tt.

Not built yet, and listed in `signoff/pending` under keys of their own: the behavioural model (with the
`sndr` and `sndr_raw` rows and the agreement bench), the self-checking logic bench and the Icarus reset
test, the OpenROAD flow of the controller (slack, routing and controller power), the drawn comparator and
port mux with their extraction, and the four planted faults.

## Set-up and use

ngspice 45, Verilator, the sky130A kit under `$PDK_ROOT` and the `signoff` command must be installed.
Then:

```
python3 -m pip install scipy pytest matplotlib
make cosim
```

`make sim` runs the main job, the whole circuit converting the 48-sample sine at tt, and prints its codes,
the ideal codes, the worst error and the power. `make test` is the test command: the project's own tests
of its measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list.

The project needs `signoff` for its sign-off. Its last line is the verdict, and only SIGNOFF PASS is
signed off. This first cut ends SIGNOFF OPEN: every row that is not met and every part not built yet
stands in `signoff/pending` with its reason.

## CPU time

Each figure is the wall time of one run on one thread, as measured on this machine with `time signoff sim`
or read from the CI run's logs. Several runs shared the machine's eight cores in most of them, so a run
alone is somewhat faster.

| Bench | One run | Runs in CI | CPU in CI |
|---|---|---|---|
| sine (whole circuit, 48 samples, 1.12 us at 20 ps steps) | 17 min at tt alone; 20 to 24 min with eight runs sharing | 3 | about 65 min |
| dnl (whole circuit, 7 staircases of 36 or 18 samples) | 58.5 min at tt with six runs sharing | 3 | about 180 min |
| mismatch (comparators, mux, arrays, one draw, 9 searches) | 2 min 10 s at tt | 90 | about 200 min |
| decision | 35 s at ss for both temperatures | 2 | 1 min |
| noise | 5 to 8 s | 3 | under 1 min |
| switch | 44 to 60 s | 3 | 3 min |
| muxpath | 48 to 60 s | 3 | 3 min |

The whole of CI takes about 450 CPU minutes, so it cannot finish in less than an hour on eight cores. The
dnl runs are the long pole, because signoff starts them after the 90 mismatch runs. The last CI run took 78
min of wall time (its sign-off stage 4469 s), with 60 of its mismatch runs stopping early on the narrow bracket,
so a run of the present benches will take longer.

This replaces the plan's CPU budget. The first cut misses the targets set for it: a whole-circuit run takes
17 min against 10 (the comparator decisions need 20 ps steps), a
mismatch run takes 130 s against 60, and CI takes well over its 30 minutes. Two measures are already in:
every deck ends with `quit`, because ngspice in batch mode otherwise runs the transient a second time after
the control block, and the mismatch bench keeps one ngspice process for its whole search. A longer time
step alone was tried and rejected: at 100 ps and the default tolerance the mismatch bench moved its
thresholds by up to 10 mV. The mismatch bench now runs with a 1 ns step limit and trtol of 0.4, and at tt
with mismatch off it gave eight of the nine thresholds of the bench with 20 ps steps to the printed 1 uV,
and the ninth one bisection step (0.094 mV) lower.
