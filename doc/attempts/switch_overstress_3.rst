=============================================
switch_overstress, attempt 3
=============================================

Change: attempt 2, smaller devices driving hold and tracking (XPH1, XPT1
and XNT1), a second well pull-down gated by charge (XMW3) so the well never
floats at the fall of hold, and 0.3 um pgate devices (XMZP, XMZ1). This is
the design in blocks/bootstrap_switch.sp.

Run: `signoff sim signoff/descentsar.toml switch_track --corner C --samples 0`
for C = tt, ss_cold and ff_hot.

Result: max_stress_ratio 1.073, 1.076 and 1.083 VDDA (limit 1.0), worst at
ff_hot with the bottom plate against VDDA. The rest is 0.04 to 0.08 VDDA of
Miller overshoot spread over about twenty CMOS nets, and several analog
pairs sit at exactly VDDA in steady state, so a kick of a few mV counts. In
the same bench the kit buffer that drives TRACK reaches 1.037 VDDA at
ss_cold by itself, so any CMOS net held to this row misses it. A weaker
boost device (XMS at 1 um) was also run and raised the gate against the
bottom plate to 1.25 V at the start of hold, so it was not kept.
