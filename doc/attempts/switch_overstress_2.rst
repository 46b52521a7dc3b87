=============================================
switch_overstress, attempt 2
=============================================

Change: attempt 1 and a 1 um by 1 um PMOS gate capacitor on delay1, so that
the delay1 edge no longer arrives together with the rise of hold.

Run: switch_track at ss_cold, as ngspice on the deck that
`signoff sim signoff/descentsar.toml switch_track --corner ss_cold` writes,
with the bootstrap_switch subcircuit replaced.

Result: max_stress_ratio 1.097 VDDA (limit 1.0). delay2 is mended; the worst
pair is now the well against pgate.
