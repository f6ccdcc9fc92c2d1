# pam4tx: the project's review table

The findings R1..R11 of the design review of the plan, each with the test or run that shows it fixed and
where that stands. "Open" means the part that carries the fix, or its test, is not built yet; such items
are on signoff/pending too.

| id | finding (short) | test or run that shows it fixed | status |
|---|---|---|---|
| R1 | one capture edge can't serve the 2:1 stage's four retime phases | `timing` bench (clkdiv + ser21 + mux4 with clock buffers), project row `ser21_margin` >= 40 ps at every corner, and `slot_order`; the PRBS symbol order in the lane | see Status below |
| R2 | single-unit FFE steps break the 2:1 MSB:LSB weighting | driver DC table at tt for every post code 0..18 and pre code 0..10 (docs/driver_dc_table.md); the locked FFE rows come with the `driver` bench | see Status below |
| R3 | swap-averaging over a short trim range can't cancel the comparator offset | cocotb cases with +-30 mV offsets; RLM over mismatch seeds | open: calibration step (logic, comparator, ladder not built) |
| R4 | nothing produced the codes that the logic found on the model | codes printed beside every figure by `driver` and `lane` after the RTL calibration on the model | open: calibration step; the lane uses first-cut static codes from a DC sweep (benches/lane_codes.toml) |
| R5 | PD calibrated against the calibrated PU doubles the code error | cocotb cases with extreme-corner replica curves; `zout_low`/`zout_high` at every corner | open: calibration step (replica, logic not built) |
| R6 | the model-agreement figure compared another eye | pytest of the agreement figure on known eyes; `model_agreement` at every corner | open: the model is not built |
| R7 | an open or shorted far end reaches READY | cocotb cases ending in FAIL(load) | open: logic not built |
| R8 | the eye budget closed at 20 mV, not ~60 mV | the lane's tt eye in the results; the slow-corner lane eye rows; the model's pattern eye at ss_hot >= 30 mV | see Status below |
| R9 | return-loss capacitance budget worked at 50 ohm only | pad-node capacitance printed by the driver block bench (<= 130 fF nominal beside the pad); return loss at tt from an .ac run; the `return_loss` row with the `driver` bench | see Status below |
| R10 | level-accuracy items exceeded the RLM allowance | trim and ladder steps printed by the driver bench; `rlm_after_trim` over seeds | open: ladder and driver bench not built; the trim step (1/8 unit, 0.73 mV at tt) is in sst_trim |
| R11 | the comparator must read both pad levels | comparator bench at common modes 0.15 and 0.57 V | open: comparator not built |

## Status
(filled in from the runs of this landing)
