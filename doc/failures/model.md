# model

## Divider edges on a nanosecond grid

The first step-bench run put every reference and divider edge on a whole nanosecond, so the phase error moved in 1 ns steps. Verilator 5.046 rounds `$realtime` to the time unit when it appears inside a product (`$realtime * 1e-9`), although it keeps the fraction in a plain assignment or a difference. All model code now takes the time from `model_params::now_s()`, which copies `$realtime` into a variable first.

Run: model/tb_step.sv at the plan values, channel 19 word, 200 cycles.

## Stale timers fired as the current plan

Around the control logic the averaged VCO frequency of each reference period came out as whole multiples of 96 MHz (2304, 2400, 2496 MHz) while vtune stood still. The VCO's timers were delayed nonblocking assignments that carry a plan number, and Verilator evaluates their right-hand side when they land, not when they are made. A superseded timer then carried the current number, the VCO took it for its edge plan and moved its phase to the next count edge ahead of time. The bias and VCO start-up timers had the same hazard. Every timer is now a forked process holding an automatic copy of its number.

Run: benches/tb/tb_piafrac.sv coldstart scenario on channel 19 around pll_model, plan values.

## No divider edge in the step bench

The step bench starts with en high and the VCO running from time 0, so `running` never changed and the divider, which opened its first period on a change of `running`, waited for ever. The divider now looks at its inputs once after time 0 as well.

Run: model/tb_step.sv at the plan values, first run.

## Every parameter reported missing

A complete parameter file failed with "required parameter 'bias_start_s' is missing". Verilator's `$sscanf` returns -1 when the line ends before the last conversion, so a `name value` line, read with a third field to catch extra text, counted as empty and was skipped. The reader now judges the fields by what they hold.

Run: tests/test_model_sv.py, parameter file cases.

## Preset case compared against the wrong start

The first preset test compared the model with the matrix exponential from the initial voltages, but the filter had run open for the 10 ns before preset rose, so the answers differed by 0.1 V. The mistake was in the test; the reference solution now runs open for those 10 ns first.

Run: tests/test_model_sv.py::test_filter_preset_pulls_every_node.
