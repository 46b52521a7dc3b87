=============================================
comparator_topology, attempt 4
=============================================

Change: the full PMOS-input StrongARM, sized from the analysis of design
note 4.5. The input pair (eight 2.6 by 0.5 um devices a side), the NMOS
latch (four 3 by 0.5 um a side), the tail (2.5 um), the equal buffers, the
NOR SR latch and the DONE tail cut-off are those of the present comparator.
Added are the cross-coupled PMOS between the pair drains (AP, AN) and the
latch nodes (SP, SN), eight 15 by 0.5 um devices a side (60 um2 a side,
wells at VDDA), and 0.5 um NMOS resets on the pair drains. The subcircuit
ports are unchanged. The netlist is doc/attempts/comparator_topology_4.sp.

Runs: the configuration doc/attempts/comparator_topology_4.toml (kind
analog, the corners and spice options of the cdac configuration, the
converter's benches and minutes, and the four comparator rows, cmp_delay
with its temperatures of -40 and 85 C):

- `signoff sim doc/attempts/comparator_topology_4.toml cmp_offset -j 2 --out build/strongarm/runs/offset`
  (20 seeds at each corner)
- `signoff sim doc/attempts/comparator_topology_4.toml cmp_clock -j 1 --out build/strongarm/runs/clock`
- `signoff sim doc/attempts/comparator_topology_4.toml cmp_noise -j 1 --out build/strongarm/runs/noise`

The present comparator was run for the energy reference through a copy of
that configuration with blocks/comparator.sp as its schematic, with
cmp_clock at each corner. The run folders under build/ were not kept.

Result: the figures of the candidate at each corner are listed below, with
the present comparator's energy in parentheses. Delay is given at the two
ends of the row's temperature range, and tt at 27 C gave 6.602 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - dvos_mv, worst seed
     - 11.775 (sample 4, 17 of 20 over 1.2)
     - 11.175 (sample 4, 16 of 20 over)
     - 16.025 (sample 4, 16 of 20 over)
   * - cmp_noise_mv
     - not printed
     - not printed
     - not printed
   * - delay_ns at -40 C
     - 5.687
     - not measured
     - 4.329
   * - delay_ns at 85 C
     - not measured
     - not measured
     - 5.536
   * - reset_equal
     - 0
     - not measured
     - 0
   * - energy_pj
     - 1.713 (0.669)
     - 1.338 in a voided run (0.545)
     - 2.468 (0.933)

No row is met at every corner:

- cmp_offset_cm fails at every corner, by about ten times the limit.
- cmp_noise fails. The bench voided its figure at every corner (op_failures
  2, 2 and 1). The operating-point checks held, so the injection check
  voided it: regeneration is too slow for its grid. The partial weighted
  figures at 0 V common mode were 1.906, 2.188 and 2.183 mV, and the
  unweighted operating-point figures 2.215, 2.918 and 2.013 mV, all over
  0.6 mV.
- cmp_delay fails. The decisions that were timed took 4.3 to 6.6 ns. At
  tt and 85 C and at ss_cold at both temperatures, the outputs never
  toggled at one of the two common modes, so the deck gave no value.
- cmp_reset_equal gave 0 at tt and ff_hot, and the ss_cold run was voided
  by the failed measures above.

Energy rises by 1.044 pJ a decision at tt, which is 23.0 uW at 22 M
decisions a second. adc_dc was not run with this comparator. Added to the
converter's present 18.4 uW at tt (not rerun here), that comes to about
41.4 uW against the 40 uW row.

In the cmp_clock runs the first operating point left the NOR SR latch
halfway (both outputs at 0.58 to 0.62 V), in spite of the bench's node set
(design note 4.4). A copy of the ss_cold run deck with one 17 ns transient
and a 1 mV input at 0.4 V showed the latch tipped towards OUTN at 4.8 ns.
This happened while SP and SN rose together to 0.44 V. The latch was set
to OUTP at 9.3 ns. Because cmp_offset reads the latch 7 ns after the edge,
the ss_cold offsets of this design are uncertain by 1 mV or more. That
does not change the verdict.

Sensitivity: a 2 mV source was put in series with the gates of one side's
devices, and cmp_offset was run on nominal devices at tt through a copy of
the configuration whose schematic was a copy of the netlist with that
source (`--samples 0`), and cmp_clock the same way. These copies were not
kept. The offset moved as follows.

.. list-table::
   :header-rows: 1

   * - Devices stepped
     - Move at 0.4 V (mV)
     - Move at 0 V (mV)
   * - cross PMOS of this attempt
     - 0.525
     - 3.250
   * - NMOS latch of this attempt
     - 1.550
     - 4.938
   * - NMOS latch of the present comparator
     - 0.675
     - 0.850

The NMOS latch is the larger problem. Its offset change is 1.69 mV per mV
of threshold difference in the StrongARM, against 0.09 in the present
comparator. With the kit's threshold mismatch (3.9 mV um for the NMOS,
2.2 mV um for the PMOS), its 12 um2 a side gives about 2.7 mV rms of
offset change. The cross PMOS gives 1.36 mV per mV, so 60 um2 a side still
leaves about 0.55 mV rms. Over the 20 seeds the offset change was 5.2 mV
rms at tt. The rest comes from the kit's length, width and mobility spreads
and from the pair, and it was not split further.

A copy of the tt run deck with a 1 mV input showed why. While the latch
regenerates, SP and SN sit at 0.42 to 0.44 V and the cross PMOS need about
0.5 V more. At 0 V common mode the pair drains therefore stand at 0.93 V
under a tail at 0.99 V, so the pair has 57 mV across it and is deep in
triode. Any mismatch that moves the latch or pair-drain voltages then
reaches the input almost unattenuated. In the present comparator the pair
drains are the latch nodes themselves, with no PMOS threshold above them.

Other cross PMOS sizings were run the same way at tt (move at 0.4 V and
0 V common mode, delay and energy from cmp_clock).

.. list-table::
   :header-rows: 1

   * - Cross PMOS a side
     - Moves (mV)
     - Delay (ns)
     - Energy (pJ)
   * - 8 x 1/0.5 um, wells at the pair drains
     - 1.525, 7.613
     - 2.287
     - 0.667
   * - 8 x 1/0.5 um
     - 0.550, 3.650
     - 2.258
     - 0.651
   * - 8 x 2/0.5 um
     - 0.500, 3.325 (NMOS latch 1.375, 5.038)
     - 2.472
     - 0.752
   * - 8 x 4/0.3 um
     - 0.525, 3.600
     - 2.554
     - 0.787
   * - 8 x 4/0.5 um
     - 0.500, 3.225
     - 3.117
     - 0.932
   * - 8 x 4/1 um
     - -2.175, -3.625
     - 5.393
     - 1.334
   * - 8 x 7.5/1 um
     - -0.100, -1.350
     - 7.681
     - 1.826

With the wells tied to the pair drains, 8 x 4/0.3 um decided the wrong
way at 0 V common mode, and its search ran to the 51.2 mV edge. The gate
couples the pair drain onto the opposite latch node, so the wells are at
VDDA in the attempt. The 1 um long devices reversed the sign of the cross
PMOS share and slowed the decision to more than the row allows. A 5 um
tail with the 60 um2 devices moved the offset by 0.625 and 3.225 mV and
decided in 5.02 ns. Where the sign held, no size from 4 to 60 um2 a
side brought the move at 0 V below 3.2 mV. No sizing of the StrongARM run
here meets cmp_offset_cm and cmp_delay together, so this attempt gives no
reason to replace blocks/comparator.sp.
