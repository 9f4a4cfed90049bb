# Sizer test cases

Written by the project for tests/test_sizer*.py; nothing here is a project cell.

- `cells/`: toy pewlc_xcp, pewlc_dac and pewlc_bank (sky130 devices), so that the sizer's tests
  never depend on the real schematics. `spec.toml` points the sizer at them (three variables).
- `logs/result.log`: a real log of one candidate at tt from a sizer run on the toy cells.
  The others are made from it, one fault each:
  - `infeasible.log`: the transient stops on "Timestep too small" / "simulation(s) aborted",
    the deck still prints its end marker: outcome infeasible;
  - `truncated.log`: cut inside the transient, no end marker: error;
  - `garbled.log`: a figure's number mangled: error;
  - `nan.log`: a figure printed as nan: error;
  - `error.log`: an ngspice "Error:" line that is not a convergence failure: error;
  - `missing.log`: a figure missing: error.
