=====================================
descentsar design notes
=====================================

Each note records a failure met while the first transistor-level converter
was built, with its cause and the fix now in the design.

1. Converter
============

1.1 Every code was 1023
-----------------------

The first run of adc_dc gave code 1023 for every level, with both top plates
fixed at 0.32 V. The interface buffers of sar_core were wired with input and
output exchanged, because the kit buffers list their output (X) before their
input (A). The analog blocks then saw undriven nodes. The buffer instances
now follow the kit's port order.

1.2 The operating point of the whole converter failed
-----------------------------------------------------

With PD high the top plates float, connected only to capacitors and to
switches that are off, and every gmin and source stepping method of the
operating point failed. The converter benches now ramp every supply from 0 V
in 10 ns and start the transient from zero (uic), which is also the real
power-up sequence. PD follows its supply up, so the logic is reset before
the first clock edge.

1.3 Power figures were lost after the record was written
--------------------------------------------------------

ngspice evaluates the deck's measures again at the end of the control
section, in the plot that is current then. After linearize made a new plot,
the supply currents could not be found and the run was void. The control
section returns to the transient plot (setplot tran1) before it ends.

2. Conversion logic
===================

2.1 Co-simulation hung on a wide port
-------------------------------------

The Icarus link of d_cosim hangs on a port wider than 32 bits, and sar_ctrl
has 33 outputs. The co-simulation wrapper rtl/sar_ctrl_cosim.sv therefore
splits them over two output vectors, which d_cosim joins into one list.

2.2 A missing vvp file is only a warning
----------------------------------------

When the compiled logic is not found, d_cosim warns of mismatched port counts
and the simulation runs on with every logic output at 0. The converter decks
do not depend on the warning: the post scripts fail when the VALID pulses do
not match the frames of the run.

3. Bootstrapped switch
======================

3.1 Internal net shorted to a port
----------------------------------

An internal net named track was the TRACK port, since SPICE names ignore
case. It is now named tracking.

3.2 Gate boosted above VDDA at the start of tracking
----------------------------------------------------

The bottom plate of the boost capacitor reached VIN long before the 1.2 pF
top plate followed, so the gate stood 1.24 VDDA above VOUT. A weak input
device (0.15 um by 1.5 um) now lifts the bottom plate, and the isolated
p-well follows the bottom plate rather than VIN, since the well junctions had
pulled the bottom plate up.

3.3 Bottom plate driven below ground
------------------------------------

The bottom plate dipped to -0.3 V at the start of tracking and of hold while
it floated. Its pull-down is now released late, after the gate is up, and
set again early, together with the gate discharge.

3.4 Inner node of a NAND below ground, weak nodes kicked
--------------------------------------------------------

The later input of the hold NAND now drives the top device, so the inner node
is never left low. The weak delay node is loaded with a 2 um by 2 um PMOS
gate capacitor, so its load can no longer kick it. An NMOS capacitor there
had cost 5 nA in power-down.

4. Comparator
=============

4.1 The full StrongARM drifted by 8 to 16 mV with common mode
-------------------------------------------------------------

In the first cut, a PMOS-input StrongARM with both cross-coupled pairs, the
offset moved by 8 to 16 mV between 0.4 V and 0 V common mode (up to 23 mV of
offset at 0 V). The cross-coupled PMOS stage turns on only when the pair
drains pass about 0.5 V, and at 0 V common mode the input pair is already in
triode there, so the latch mismatch reached the input almost unattenuated.
The pair drains now go straight onto an NMOS cross-coupled latch that is
reset low, with a longer pair (0.8 um), larger latch devices and a narrow
tail. The cross-coupled PMOS stage of the StrongARM is left out, which is a
departure from the specified topology and is on the pending list.

4.2 The SR latch load followed the last decision
------------------------------------------------

NOR gates placed directly on the latch nodes loaded them with a charge that
depended on the state of the SR latch, which gave up to 22 mV of offset that
followed the previous decision. Two equal inverters a side now buffer the
latch nodes.

4.3 Tail current flowed through the whole evaluate phase
--------------------------------------------------------

Without the cross PMOS stage the tail current ran through the losing side for
the whole evaluate half (1.6 to 3.2 pJ a decision). A cut-off taken straight
from the buffers hovered and oscillated, and keepers made a static path
through the pair. A small set/reset latch (DONE) now turns the tail off once
either side has decided, until the next reset.

4.4 Bench traps
---------------

Gear integration stopped with 'timestep too small' at a clock edge until the
step was capped at 50 ps. The first operating point leaves the NOR latch
halfway (20 uA through it), so the bench takes leakage from a transient.
