# CML mux: hold race in the third d1 latch

The d1 path of the 2:1 mux has three latches, so that its last latch (h1) holds d1 while the
selector passes it. h1 closes on the falling edge of ckp, which is the same edge that opens the
latch before it (s1). In the first version every latch had equal track and hold pairs (4 um
nfet_01v8_lvt). At tt the new s1 output reached h1 while its clock pairs were still crossing, and
the held d1 level dropped from 0.32 V to 0.20 V before it slowly regenerated. The output then rose
in two steps, and its slowest 10-90 edge at the 2 Gb/s output was 147 ps.

We widened the hold pair of every latch to 6 um, so h1 regenerates before s1 moves. At tt the
held level no longer dips, and the slowest output edge fell to 62 ps rise and 55 ps fall.

Since the mux captures its lanes on the rising edge of ckp (see the note on the capture edge), h1
closes and s1 opens on the rising edge instead. With the mirrored-edge clock buffer the output
edges that select a1 took 78 to 79 ps (10 to 90 %) at ss_100C_1v71 in the mux testbench, so the
sizes are unchanged. The slow edges at ss are now the other ones (see the note on the output
edges).
