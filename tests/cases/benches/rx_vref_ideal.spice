* rx_vref stand-in: ideal comparator with set delays

* Hold the time step to a tight truncation error on the 5 ps RC stages below, so that every edge is
* stepped through finely; at the default trtol of 7 the deck's 80 ps maximum step jumps over whole edges.
.option trtol=0.3

.subckt RXBUF_EN IN VREF VBIAS EN Y VDD VSS
* comparator on reference_gain x VREF + threshold_level
bcompare compare VSS v = v(VDD, VSS) * min(max(0.5 + 50 * (v(IN) - reference_gain * v(VREF, VSS) - threshold_level), 0), 1)
rsharp compare sharp 5
csharp sharp VSS 1p
bsharp cmp VSS v = v(sharp)

* delayed copies
* The lines are lossless LTRA of 50 Ohm and 1 ns per unit length, since a T line reads freed memory
* in ngspice-45 when tran runs again.
orise cmp VSS late VSS rise_line
rlate late VSS 50
ofall cmp VSS early VSS fall_line
rearly early VSS 50
.model rise_line ltra r=0 g=0 l=50n c=20p len={rise_delay / 1n} lininterp=1
.model fall_line ltra r=0 g=0 l=50n c=20p len={fall_delay / 1n} lininterp=1

* AND of the two copies rises with the later and falls with the earlier, OR the reverse
bfollow follow VSS v = rise_delay > fall_delay ? min(v(late), v(early)) : max(v(late), v(early))
rsmooth follow smooth 5
csmooth smooth VSS 1p

* Y held low outside lowest to highest and inside hole_bottom to hole_top
bvalid valid VSS v = (v(VREF) > lowest) * (v(VREF) < highest) * (1 - (v(VREF) > hole_bottom) * (v(VREF) < hole_top))
bout out VSS v = v(valid) * min(max(v(smooth, VSS), 0), v(VDD, VSS))

* output stage, 1 Ohm up to weak_above and weak_resistance above it
bdrive out Y i = v(out, Y) / (v(VREF) > weak_above ? weak_resistance : 1)
rsupply VDD VSS 100k
.ends RXBUF_EN

* BIASGEN divides VDD by two while EN is high; with EN low VBIAS falls to VSS and VDD feeds nothing.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Btop VDD VBIAS I = V(VDD, VBIAS) / 100k * u(V(EN, VSS) - V(VDD, VSS) / 2)
rbottom VBIAS VSS 100k
.ends BIASGEN
