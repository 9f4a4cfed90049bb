# pewlc: a self-calibrating 2.4 GHz LC VCO core on SKY130

pewlc is the 2.4 GHz ISM-band LC VCO core of a low-power radio's frequency synthesizer, on the
SKY130 kit (sky130A), for 1.62 to 1.98 V and -40 to 85 C. A complementary cross-coupled pair drives
an off-chip 2 nH coil (Q 10); a 4-bit band bank of MIM capacitors tunes it from 2.30 GHz or below to
2.60 GHz or above in sixteen bands; a 4-bit tail current DAC (about 4 mA full scale) sets its current.
At start-up a peak detector, a StrongARM comparator and a calibration FSM run a binary search on the
tail code, so that the swing lands between 0.8 and 1.4 V differential peak at every corner with the
least current that reaches it. The core's sizes come from a PVT-aware Cuckoo Search (sizer/) that
drives ngspice at the typical, slow and fast corners.

```
 VDD ─────────────┬───────────────────────────┬──────────────
            ┌─────┴─────┐  coil model (off chip) │
            │ pewlc_xcp │  2 nH, Rs 3.08 ohm     │
   OUTP ◄───┤ PMOS pair ├──────/\/\/\───────────┤──► OUTN
     │      │ NMOS pair │◄ NBIAS (gate-bias     │    │
     │      └─────┬─────┘   replica)            │    │
     │           TAIL        ┌────────────┐     │    │
     │      ┌─────┴─────┐    │ pewlc_bank │◄ B[3:0] (band code)
     │      │ pewlc_dac │◄ T[3:0], EN, IBIAS 50 uA
     │      └───────────┘──► NBIAS
     └──► pewlc_det (AC-coupled followers, hold C) ── DET, REP ──► pewlc_cmp (StrongARM + SR latch)
                ▲ VREFP, VREFN                                    ▲ STROBE        │ CMPQ
                                                                  │               ▼
           50 MHz CLK, RST_N, EN ─────────────────────────► pewlc_cal (SystemVerilog FSM) ──► T[3:0], DONE
```

## Results

RESULTS_TABLE

## Commands

    make          # the whole circuit at typical: calibration from reset, then code, swing, frequency, power
    make test     # CI: netlists, logic, the sizer's tests, `signoff run` on every configuration in signoff/,
                  # then the open items of signoff/pending

Longer records, outside CI: `make size` (the Cuckoo Search on the core, records in runs/sizer/).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in signoff/pending with its reason; pewlc is not signed off while any row is.

## Tools it needs

- `signoff`, the sign-off command installed on this machine (`signoff help`): it judges every row of
  the specification (signoff/pewlc.limits.toml, a copy of the locked limits) on the benches.
- ngspice 45 with XSPICE and d_cosim (the whole-circuit bench runs the FSM on Icarus inside it),
  xschem (netlists the leaf cells), Icarus Verilog 13 (iverilog, vvp), Yosys, OpenROAD and the stock
  OpenROAD flow in $FLOW_HOME (the FSM's flow), the sky130A kit in $PDK_ROOT.
- Python 3 with numpy, scipy, matplotlib and pytest (installed by .ci/run).

A make target stops with `error: TOOL is not installed` when one of these is missing.

## Using the core

- Ports of the analog macro (spice/pewlc.spice): VDD VSS OUTP OUTN IBIAS VREFP VREFN EN B3..B0
  T3..T0 STROBE CMPQ. IBIAS takes 50 uA from a reference; VREFP and VREFN come from the reference
  block (their difference sets the threshold, see docs/review.md, R2); T3..T0 and STROBE come from
  pewlc_cal; B3..B0 is the band code (a high bit adds capacitance: band 0 is the highest frequency).
- pewlc_cal (rtl/pewlc_cal.sv): clk (50 MHz), rst_n, en, cmp in; tail[3:0], strobe, done out. EN is
  the same enable as the macro's: while EN is low the FSM is held in reset (tail 0, done 0), and each
  rise of EN starts a calibration, done 43 or 44 clock cycles later.
- DONE and the tail code are valid only for the band code they were found at: after a band change,
  take EN low then high (or reset) so that the tail code is calibrated again.

## Repository

| folder | what |
|---|---|
| xschem/ | the leaf cells: pewlc_xcp, pewlc_dac, pewlc_bank, pewlc_det, pewlc_cmp |
| spice/ | pewlc.spice (the macro above the leaves), coil.spice (the coil model), pewlc_cal_cosim.spice (the FSM in ngspice) |
| benches/ | ngspice decks, one a bench: band, startup, whole, trip, pnoise, pushing |
| rtl/, tb/, flow/ | the calibration FSM, its benches, its OpenROAD flow |
| sizer/ | the Cuckoo Search sizer (python3 -m sizer) |
| signoff/ | the sign-off configuration, the locked limits' copy, the pending list |
| tests/ | the sizer's tests; tests/cases (inputs the project writes), tests/faults (planted faults) |
| runs/ | recorded runs: the sizer's, and the review's |
| docs/ | design notes, review table |

## Performance

PERFORMANCE
