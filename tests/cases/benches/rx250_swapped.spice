* Stand-in cells for the rx250 bench: the fault 'IN and VREF swapped' on the ideal receiver
*
* The receiver of rx250_ideal.spice with its IN and VREF pins exchanged, so that Y is high while IN
* is low: Y toggles, but never rises while IN is high nor falls while IN is low. The comparator's
* output runs linearly from VSS to VDD while IN - VREF runs from threshold_offset - 0.1 V to
* threshold_offset + 0.1 V, so it crosses VDD/2 exactly where IN crosses VREF + threshold_offset.
* Two ideal lines delay it by rise_delay and by fall_delay. AND of the two copies (rise_delay >
* fall_delay) or OR (rise_delay < fall_delay) rises rise_delay and falls fall_delay after the
* comparator, clamped to the rails against the lines' interpolation. Y is driven between y_bottom
* and y_top with no resistance. From drop_at for drop_width, Y is held at y_bottom. VDD feeds
* supply_resistance to VSS.
* Parameters: rise_delay fall_delay threshold_offset y_top y_bottom supply_resistance drop_at drop_width

.subckt RXBUF_EN VREF IN VBIAS EN Y VDD VSS
bcmp cmp VSS v = v(VDD, VSS) * min(max(0.5 + 5 * (v(IN, VREF) - threshold_offset), 0), 1)
trise cmp VSS late VSS z0=50 td={rise_delay}
rlate late VSS 50
tfall cmp VSS early VSS z0=50 td={fall_delay}
rearly early VSS 50
vdrop drop VSS PWL(0 0 {drop_at} 0 {drop_at + 1p} 1 {drop_at + drop_width} 1 {drop_at + drop_width + 1p} 0)
bout Y VSS v = y_bottom + (y_top - y_bottom) * (1 - v(drop))
+ * min(max((rise_delay > fall_delay ? min(v(late), v(early)) : max(v(late), v(early))) / v(VDD, VSS), 0), 1)
rsupply VDD VSS {supply_resistance}
.ends RXBUF_EN

* BIASGEN divides VDD by two while EN is high; with EN low VBIAS falls to VSS and VDD feeds nothing.
.subckt BIASGEN VREF EN VBIAS VDD VSS
Btop VDD VBIAS I = V(VDD, VBIAS) / 100k * u(V(EN, VSS) - V(VDD, VSS) / 2)
rbottom VBIAS VSS 100k
.ends BIASGEN
