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

RESULTS_TABLE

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

CPU_TABLE
