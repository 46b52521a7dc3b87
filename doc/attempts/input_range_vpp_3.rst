=============================================
input_range_vpp, attempt 3
=============================================

Change: every lever of attempts 1 and 2 together and a smaller sampling
device: the ring at 8.0 um pitch, the comparator pair 0.5 um long, and the
thick-oxide sampling device of each bootstrap switch at 6 um in place of
10 um (four fingers, diffusions scaled), which takes 40 % off its junction
and overlap on the top plate.

Runs: `signoff extract signoff/cdac.toml cdac` and `signoff sim
signoff/descentsar.toml BENCH --corner C --samples 0` on a copy of 7898366
with the three changes: top_load and adc_dc at tt, and switch_track at tt,
ss_cold and ff_hot. The comparator is that of attempt 2, whose noise and
offset runs apply unchanged.

Result: the fixed top-plate load fell from 73.9 to 57.3 fF at tt (ring and
sheet 8.9 fF, switch 2.7 fF, comparator 25.5 fF, route 20 fF). The end
codes moved from 7 and 1016 to 12 and 1011, and input_range_vpp rose from
1.5223 to 1.5375 Vpp at tt (limit 1.6), gain error 4.06 % and largest DC
deviation 0.52 LSB. The costs: cmp_noise over its limit at ff_hot
(0.631 mV, attempt 2), one cdac side of 8329 um2 in place of 6902 um2, the
switch tracking with a time constant of 1.75 ns at ss_cold in place of
about 1.2 ns, and switch_overstress up to 1.149 VDDA at ss_cold and
1.099 VDDA at tt, against 1.076 and 1.073 VDDA with the 10 um device
(attempt 3 of that row). The held error fell to 0.159 mV at ff_hot. Even
this load is twelve times the 4.6 fF that 1.6 Vpp allows (design note
1.10), so none of the three changes is kept.
