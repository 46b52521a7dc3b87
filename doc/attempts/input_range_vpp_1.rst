=============================================
input_range_vpp, attempt 1
=============================================

Change: the dummy ring of the drawn cdac moved from 4.0 um to 6.0 um pitch
(RING_PITCH in layout/cdac.py), 4.74 um off the top-plate sheet in place of
2.74 um, so that less of the sheet's edge field ends on the ring.

Runs: `signoff extract signoff/cdac.toml cdac` for the LVS match and the
extraction, and `signoff sim signoff/descentsar.toml adc_dc --corner tt
--samples 0`, core_settle and dac_settle at ss_cold, and `signoff sim
signoff/cdac.toml cdac_settle --corner ss_cold`, all on a copy of 7898366
with the ring moved. The array's own checks (LU.b and wide-metal spacing)
passed in `make layout`. The kit's DRC was not run.

Result: TOP to VSS fell from 15.1 to 10.4 fF. The end codes at -0.75 and
+0.75 V moved from 7 and 1016 to 9 and 1014, and input_range_vpp rose from
1.5223 to 1.5284 Vpp at tt (limit 1.6), gain error 4.69 %. The largest DC
deviation was 0.58 LSB, the largest jump settled in 4.32 ns (dac_settle and
cdac_settle) and every jump of sar_core in 6.65 ns at ss_cold. The cost is
area: one side grew from 6902 to 7599 um2 (10 %). The same extraction gave
12.0 fF at 5.0 um pitch (7247 um2) and 8.9 fF at 8.0 um (8329 um2), and an
array drawn without the ring still has 8.3 fF to VSS from the sheet's edge
to the substrate, so the ring can give no more than 6.8 fF, 0.5 % of the
span. The ring stays at 4.0 um.
