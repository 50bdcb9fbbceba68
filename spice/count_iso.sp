* ============================================================================
* count_iso.sp  isolation gates of the counter outputs
* ============================================================================
* The kit's AND2 cells on the always-on vdd, one for each output, as in
* rtl/count_iso.sv. They hold code and done low while ring_en is low and the
* counter supply is off.

.subckt count_iso ring_en
+       raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw_done
+       code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 done
+       vdd vss
xand0    code0  raw0     ring_en vdd vss sg13g2_and2_1
xand1    code1  raw1     ring_en vdd vss sg13g2_and2_1
xand2    code2  raw2     ring_en vdd vss sg13g2_and2_1
xand3    code3  raw3     ring_en vdd vss sg13g2_and2_1
xand4    code4  raw4     ring_en vdd vss sg13g2_and2_1
xand5    code5  raw5     ring_en vdd vss sg13g2_and2_1
xand6    code6  raw6     ring_en vdd vss sg13g2_and2_1
xand7    code7  raw7     ring_en vdd vss sg13g2_and2_1
xand8    code8  raw8     ring_en vdd vss sg13g2_and2_1
xand9    code9  raw9     ring_en vdd vss sg13g2_and2_1
xand10   code10 raw10    ring_en vdd vss sg13g2_and2_1
xand11   code11 raw11    ring_en vdd vss sg13g2_and2_1
xand_d   done   raw_done ring_en vdd vss sg13g2_and2_1
.ends count_iso
