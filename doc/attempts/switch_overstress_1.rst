=============================================
switch_overstress, attempt 1
=============================================

Change: the hold NAND pull-down of the bootstrap switch went from 2 um to
1 um and the delay2 pull-up from 1 um to 2 um, so that hold rises more
slowly and delay2 is held harder while it does.

Run: switch_track at ss_cold, as ngspice on the deck that
`signoff sim signoff/descentsar.toml switch_track --corner ss_cold` writes,
with the bootstrap_switch subcircuit replaced.

Result: max_stress_ratio 1.162 VDDA (limit 1.0), worst pair delay2 against
VSS, down from 1.183 with the thick-oxide sampling device alone.
