=========================================
Crossings of the specified ranges
=========================================

The locked corners pair slow devices with cold and low supply (ss_cold: ss,
-40 C, 1.14 V, wcs resistors and capacitors) and fast devices with hot and
high supply (ff_hot: ff, 85 C, 1.26 V, bcs resistors and capacitors). The
crossings below take the corners that those pairs leave out. Each block's
shortest bench ran once at each crossing, and the comparator's offset bench
ran its 20 fixed seeds there as well:

- ff devices, 85 C, 1.14 V: ff_hot with vdd at 1.14 V, and the logic supply
  vddd at 1.14 V in the two decks that use it (dac_settle, core_settle);
- ss devices, 85 C, 1.14 V: ss_cold with temp at 85 C;
- ff devices, -40 C, 1.26 V: ff_hot with temp at -40 C;
- passives against transistors: ss devices with bcs resistors and
  capacitors (ss_bcs, -40 C, 1.14 V) and ff devices with wcs resistors and
  capacitors (ff_wcs, 85 C, 1.26 V), the two corners of
  signoff/crossings/passives.toml.

The runs are `make -j3 crossings`, one `signoff sim` a bench and crossing
with its log in build/crossings/, on the blocks of this commit: the drawn
and extracted cdac in dac_settle and core_settle (capacitance only), the
schematics elsewhere. cmp_delay is judged at -40 C and 85 C within the
comparator's run, so its ff_wcs and ss_bcs figures hold the worse of the
two. core_settle is the settling run of the whole sar_core in hold
(settling_crossing): it times every jump of the search to its target,
VREF included.

Result
======

Every row that the locked corners meet is met at every crossing.
switch_overstress misses at every crossing by the same 0.07 to 0.09 VDDA as
at the locked corners; it is out of reach after three recorded attempts and
stays on the pending list. The worst comparator seed is sample 1 at every
crossing, as at ff_hot, and its largest offset change is 0.85 mV (ff_wcs),
above the 0.8 mV aim of review case R4-1 and within the 1.2 mV limit. The
noise estimate is highest with fast devices and the hot end (0.566 mV at
ff_wcs), within the 0.6 mV limit and above the 0.45 mV target. No crossing
needed a mend, so no crossing row was added to the configuration.

The table is typed out by doc/crossings_table.py from the logs of that run,
made on the blocks of commit 6c76ad8. The comparator's input pair (design
note 4.10), the switch's power-down entry (note 3.10), the noise method and
the step limits of core_settle and the converter decks have changed since,
and the clocked figures that cmp_offset gave then (cmp_delay,
cmp_reset_equal) now come from cmp_clock. The comparator and the switch
have since been drawn, and the converter's configuration simulates their
extractions. The crossings were not run again on the present blocks.

==========================================  ====================  ====================  ==========  ========================
Crossing                                    Bench                 Row                   Limit       Result
==========================================  ====================  ====================  ==========  ========================
ff devices, 85 C, 1.14 V                    switch_track          switch_track_error    <= 0.8 mV   0.3065 mV, met
ff devices, 85 C, 1.14 V                    switch_track          switch_overstress     <= 1 VDDA   1.083 VDDA, missed
ff devices, 85 C, 1.14 V                    switch_track          switch_pd_current     <= 120 nA   77.94 nA, met
ff devices, 85 C, 1.14 V                    switch_hold           switch_hold_leak      <= 1 nA     0.086 nA, met
ff devices, 85 C, 1.14 V                    cmp_offset            cmp_reset_equal       <= 0 count  0 count, met
ff devices, 85 C, 1.14 V                    cmp_offset            cmp_delay             <= 3 ns     1.974 ns, met
ff devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_offset_cm         <= 1.2 mV   0.775 mV, met (sample 1)
ff devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_reset_equal       <= 0 count  0 count, met
ff devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_offset_cm_3sigma  <= 1.2 mV   0.8522 mV, met
ff devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_delay             <= 3 ns     1.974 ns, met
ff devices, 85 C, 1.14 V                    cmp_noise             cmp_noise             <= 0.6 mV   0.5632 mV, met
ff devices, 85 C, 1.14 V                    dac_settle            dac_settle_time       <= 15.6 ns  2.048 ns, met
ff devices, 85 C, 1.14 V                    core_settle           core_settle_time      <= 15.6 ns  4.337 ns, met
ss devices, 85 C, 1.14 V                    switch_track          switch_track_error    <= 0.8 mV   0.119 mV, met
ss devices, 85 C, 1.14 V                    switch_track          switch_overstress     <= 1 VDDA   1.07 VDDA, missed
ss devices, 85 C, 1.14 V                    switch_track          switch_pd_current     <= 120 nA   1.386 nA, met
ss devices, 85 C, 1.14 V                    switch_hold           switch_hold_leak      <= 1 nA     0.003675 nA, met
ss devices, 85 C, 1.14 V                    cmp_offset            cmp_reset_equal       <= 0 count  0 count, met
ss devices, 85 C, 1.14 V                    cmp_offset            cmp_delay             <= 3 ns     2.806 ns, met
ss devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_offset_cm         <= 1.2 mV   0.6 mV, met (sample 1)
ss devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_reset_equal       <= 0 count  0 count, met
ss devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_offset_cm_3sigma  <= 1.2 mV   0.644 mV, met
ss devices, 85 C, 1.14 V                    cmp_offset, 20 seeds  cmp_delay             <= 3 ns     2.806 ns, met
ss devices, 85 C, 1.14 V                    cmp_noise             cmp_noise             <= 0.6 mV   0.5028 mV, met
ss devices, 85 C, 1.14 V                    dac_settle            dac_settle_time       <= 15.6 ns  3.986 ns, met
ss devices, 85 C, 1.14 V                    core_settle           core_settle_time      <= 15.6 ns  6.161 ns, met
ff devices, -40 C, 1.26 V                   switch_track          switch_track_error    <= 0.8 mV   0.1886 mV, met
ff devices, -40 C, 1.26 V                   switch_track          switch_overstress     <= 1 VDDA   1.083 VDDA, missed
ff devices, -40 C, 1.26 V                   switch_track          switch_pd_current     <= 120 nA   1.599 nA, met
ff devices, -40 C, 1.26 V                   switch_hold           switch_hold_leak      <= 1 nA     1.028e-05 nA, met
ff devices, -40 C, 1.26 V                   cmp_offset            cmp_reset_equal       <= 0 count  0 count, met
ff devices, -40 C, 1.26 V                   cmp_offset            cmp_delay             <= 3 ns     1.251 ns, met
ff devices, -40 C, 1.26 V                   cmp_offset, 20 seeds  cmp_offset_cm         <= 1.2 mV   0.825 mV, met (sample 1)
ff devices, -40 C, 1.26 V                   cmp_offset, 20 seeds  cmp_reset_equal       <= 0 count  0 count, met
ff devices, -40 C, 1.26 V                   cmp_offset, 20 seeds  cmp_offset_cm_3sigma  <= 1.2 mV   0.875 mV, met
ff devices, -40 C, 1.26 V                   cmp_offset, 20 seeds  cmp_delay             <= 3 ns     1.251 ns, met
ff devices, -40 C, 1.26 V                   cmp_noise             cmp_noise             <= 0.6 mV   0.4458 mV, met
ff devices, -40 C, 1.26 V                   dac_settle            dac_settle_time       <= 15.6 ns  2.193 ns, met
ff devices, -40 C, 1.26 V                   core_settle           core_settle_time      <= 15.6 ns  4.07 ns, met
ss devices, bcs res and cap, -40 C, 1.14 V  switch_track          switch_track_error    <= 0.8 mV   0.1722 mV, met
ss devices, bcs res and cap, -40 C, 1.14 V  switch_track          switch_overstress     <= 1 VDDA   1.076 VDDA, missed
ss devices, bcs res and cap, -40 C, 1.14 V  switch_track          switch_pd_current     <= 120 nA   0.06141 nA, met
ss devices, bcs res and cap, -40 C, 1.14 V  switch_hold           switch_hold_leak      <= 1 nA     1.171e-06 nA, met
ss devices, bcs res and cap, -40 C, 1.14 V  cmp_offset            cmp_reset_equal       <= 0 count  0 count, met
ss devices, bcs res and cap, -40 C, 1.14 V  cmp_offset            cmp_delay             <= 3 ns     2.811 ns, met
ss devices, bcs res and cap, -40 C, 1.14 V  cmp_offset, 20 seeds  cmp_offset_cm         <= 1.2 mV   0.675 mV, met (sample 1)
ss devices, bcs res and cap, -40 C, 1.14 V  cmp_offset, 20 seeds  cmp_reset_equal       <= 0 count  0 count, met
ss devices, bcs res and cap, -40 C, 1.14 V  cmp_offset, 20 seeds  cmp_offset_cm_3sigma  <= 1.2 mV   0.7107 mV, met
ss devices, bcs res and cap, -40 C, 1.14 V  cmp_offset, 20 seeds  cmp_delay             <= 3 ns     2.811 ns, met
ss devices, bcs res and cap, -40 C, 1.14 V  cmp_noise             cmp_noise             <= 0.6 mV   0.3709 mV, met
ss devices, bcs res and cap, -40 C, 1.14 V  dac_settle            dac_settle_time       <= 15.6 ns  4.113 ns, met
ss devices, bcs res and cap, -40 C, 1.14 V  core_settle           core_settle_time      <= 15.6 ns  6.294 ns, met
ff devices, wcs res and cap, 85 C, 1.26 V   switch_track          switch_track_error    <= 0.8 mV   0.2402 mV, met
ff devices, wcs res and cap, 85 C, 1.26 V   switch_track          switch_overstress     <= 1 VDDA   1.087 VDDA, missed
ff devices, wcs res and cap, 85 C, 1.26 V   switch_track          switch_pd_current     <= 120 nA   85.26 nA, met
ff devices, wcs res and cap, 85 C, 1.26 V   switch_hold           switch_hold_leak      <= 1 nA     0.086 nA, met
ff devices, wcs res and cap, 85 C, 1.26 V   cmp_offset            cmp_reset_equal       <= 0 count  0 count, met
ff devices, wcs res and cap, 85 C, 1.26 V   cmp_offset            cmp_delay             <= 3 ns     1.6 ns, met
ff devices, wcs res and cap, 85 C, 1.26 V   cmp_offset, 20 seeds  cmp_offset_cm         <= 1.2 mV   0.85 mV, met (sample 1)
ff devices, wcs res and cap, 85 C, 1.26 V   cmp_offset, 20 seeds  cmp_reset_equal       <= 0 count  0 count, met
ff devices, wcs res and cap, 85 C, 1.26 V   cmp_offset, 20 seeds  cmp_offset_cm_3sigma  <= 1.2 mV   0.9484 mV, met
ff devices, wcs res and cap, 85 C, 1.26 V   cmp_offset, 20 seeds  cmp_delay             <= 3 ns     1.6 ns, met
ff devices, wcs res and cap, 85 C, 1.26 V   cmp_noise             cmp_noise             <= 0.6 mV   0.5663 mV, met
ff devices, wcs res and cap, 85 C, 1.26 V   dac_settle            dac_settle_time       <= 15.6 ns  2.191 ns, met
ff devices, wcs res and cap, 85 C, 1.26 V   core_settle           core_settle_time      <= 15.6 ns  4.193 ns, met
==========================================  ====================  ====================  ==========  ========================
