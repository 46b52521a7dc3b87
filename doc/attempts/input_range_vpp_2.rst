=============================================
input_range_vpp, attempt 2
=============================================

Change: the comparator's input pair shortened from 0.8 um to 0.5 um, eight
2 um devices a side as before, so that its gate area on each top plate
falls by three eighths.

Runs: `signoff sim signoff/descentsar.toml BENCH --corner C` on a copy of
7898366 with the pair changed: top_load at tt, adc_dc at tt, cmp_noise at
tt and ff_hot, and cmp_offset at ff_hot with its 20 seeds.

Result: the comparator's input in reset fell from 34.0 to 25.5 fF at tt.
The end codes moved from 7 and 1016 to 9 and 1014, and input_range_vpp rose
from 1.5223 to 1.5284 Vpp at tt (limit 1.6). The cost is the comparator's
noise: cmp_noise was 0.631 mV at ff_hot, over its 0.6 mV limit, and
0.510 mV at tt, against 0.567 and 0.469 mV in the CI run of dfb77ee. The
offset change with common mode was 0.925 mV at ff_hot (limit 1.2, 0.825 mV
in that CI run), and its mean plus three sigma 1.01 mV. The pair stays at
0.8 um.
