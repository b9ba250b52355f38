MagazineSRAM leak: array hold leakage, bitlines precharged, worst of three stored patterns
* The array alone (sram_array and nothing else, so that the same deck serves the drawn and
* extracted array): every word line at 0 V; every G1, WBL and RBL at VDD (hold: footers on,
* write bitlines at their idle level, read bitlines precharged), each bus from one ideal source.
* Leakage = the current that the array draws from VDD and from the G1, WBL and RBL sources,
* averaged over 150 to 200 ns of a transient (not .op: a failed operating point silently
* becomes a transient one and can leave cells metastable). The storage nodes are set by .ic.
* Patterns (cell in row r, column c; q = the value of Q):
*   all0: q = 0; all1: q = 1; check: q = (r + c) mod 2.
* Each .ic line sets eight cells: cells with r + c even take (qev, bev) for (Q, QB), odd ones
* (qov, bov); qe and qo below choose the pattern and are changed by alterparam between runs.
* The .ic lines were written out by this Python, kept here as their generator:
*   for r in range(16):
*     for h in (0, 1):
*       print('.ic ' + ' '.join('v(xarr.xc%d_%d.q)={q%sv} v(xarr.xc%d_%d.qb)={b%sv}'
*             % (r, c, 'eo'[(r+c)%2], r, c, 'eo'[(r+c)%2]) for c in range(8*h, 8*h+8)))
* Prints array_ua (the worst pattern) and all0_ua, all1_ua, check_ua, in uA.

.param qe=0 qo=0
.param qev={vdd*qe} bev={vdd*(1-qe)} qov={vdd*qo} bov={vdd*(1-qo)}

VDD vdd 0 {vdd}
VG1 g1  0 {vdd}
VWB wbl 0 {vdd}
VRB rbl 0 {vdd}
VWL wl  0 0
Xarr
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl 
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl 
+ g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 g1 
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl 
+ rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl rbl 
+ vdd 0 sram_array

.ic v(xarr.xc0_0.q)={qev} v(xarr.xc0_0.qb)={bev} v(xarr.xc0_1.q)={qov} v(xarr.xc0_1.qb)={bov} v(xarr.xc0_2.q)={qev} v(xarr.xc0_2.qb)={bev} v(xarr.xc0_3.q)={qov} v(xarr.xc0_3.qb)={bov} v(xarr.xc0_4.q)={qev} v(xarr.xc0_4.qb)={bev} v(xarr.xc0_5.q)={qov} v(xarr.xc0_5.qb)={bov} v(xarr.xc0_6.q)={qev} v(xarr.xc0_6.qb)={bev} v(xarr.xc0_7.q)={qov} v(xarr.xc0_7.qb)={bov}
.ic v(xarr.xc0_8.q)={qev} v(xarr.xc0_8.qb)={bev} v(xarr.xc0_9.q)={qov} v(xarr.xc0_9.qb)={bov} v(xarr.xc0_10.q)={qev} v(xarr.xc0_10.qb)={bev} v(xarr.xc0_11.q)={qov} v(xarr.xc0_11.qb)={bov} v(xarr.xc0_12.q)={qev} v(xarr.xc0_12.qb)={bev} v(xarr.xc0_13.q)={qov} v(xarr.xc0_13.qb)={bov} v(xarr.xc0_14.q)={qev} v(xarr.xc0_14.qb)={bev} v(xarr.xc0_15.q)={qov} v(xarr.xc0_15.qb)={bov}
.ic v(xarr.xc1_0.q)={qov} v(xarr.xc1_0.qb)={bov} v(xarr.xc1_1.q)={qev} v(xarr.xc1_1.qb)={bev} v(xarr.xc1_2.q)={qov} v(xarr.xc1_2.qb)={bov} v(xarr.xc1_3.q)={qev} v(xarr.xc1_3.qb)={bev} v(xarr.xc1_4.q)={qov} v(xarr.xc1_4.qb)={bov} v(xarr.xc1_5.q)={qev} v(xarr.xc1_5.qb)={bev} v(xarr.xc1_6.q)={qov} v(xarr.xc1_6.qb)={bov} v(xarr.xc1_7.q)={qev} v(xarr.xc1_7.qb)={bev}
.ic v(xarr.xc1_8.q)={qov} v(xarr.xc1_8.qb)={bov} v(xarr.xc1_9.q)={qev} v(xarr.xc1_9.qb)={bev} v(xarr.xc1_10.q)={qov} v(xarr.xc1_10.qb)={bov} v(xarr.xc1_11.q)={qev} v(xarr.xc1_11.qb)={bev} v(xarr.xc1_12.q)={qov} v(xarr.xc1_12.qb)={bov} v(xarr.xc1_13.q)={qev} v(xarr.xc1_13.qb)={bev} v(xarr.xc1_14.q)={qov} v(xarr.xc1_14.qb)={bov} v(xarr.xc1_15.q)={qev} v(xarr.xc1_15.qb)={bev}
.ic v(xarr.xc2_0.q)={qev} v(xarr.xc2_0.qb)={bev} v(xarr.xc2_1.q)={qov} v(xarr.xc2_1.qb)={bov} v(xarr.xc2_2.q)={qev} v(xarr.xc2_2.qb)={bev} v(xarr.xc2_3.q)={qov} v(xarr.xc2_3.qb)={bov} v(xarr.xc2_4.q)={qev} v(xarr.xc2_4.qb)={bev} v(xarr.xc2_5.q)={qov} v(xarr.xc2_5.qb)={bov} v(xarr.xc2_6.q)={qev} v(xarr.xc2_6.qb)={bev} v(xarr.xc2_7.q)={qov} v(xarr.xc2_7.qb)={bov}
.ic v(xarr.xc2_8.q)={qev} v(xarr.xc2_8.qb)={bev} v(xarr.xc2_9.q)={qov} v(xarr.xc2_9.qb)={bov} v(xarr.xc2_10.q)={qev} v(xarr.xc2_10.qb)={bev} v(xarr.xc2_11.q)={qov} v(xarr.xc2_11.qb)={bov} v(xarr.xc2_12.q)={qev} v(xarr.xc2_12.qb)={bev} v(xarr.xc2_13.q)={qov} v(xarr.xc2_13.qb)={bov} v(xarr.xc2_14.q)={qev} v(xarr.xc2_14.qb)={bev} v(xarr.xc2_15.q)={qov} v(xarr.xc2_15.qb)={bov}
.ic v(xarr.xc3_0.q)={qov} v(xarr.xc3_0.qb)={bov} v(xarr.xc3_1.q)={qev} v(xarr.xc3_1.qb)={bev} v(xarr.xc3_2.q)={qov} v(xarr.xc3_2.qb)={bov} v(xarr.xc3_3.q)={qev} v(xarr.xc3_3.qb)={bev} v(xarr.xc3_4.q)={qov} v(xarr.xc3_4.qb)={bov} v(xarr.xc3_5.q)={qev} v(xarr.xc3_5.qb)={bev} v(xarr.xc3_6.q)={qov} v(xarr.xc3_6.qb)={bov} v(xarr.xc3_7.q)={qev} v(xarr.xc3_7.qb)={bev}
.ic v(xarr.xc3_8.q)={qov} v(xarr.xc3_8.qb)={bov} v(xarr.xc3_9.q)={qev} v(xarr.xc3_9.qb)={bev} v(xarr.xc3_10.q)={qov} v(xarr.xc3_10.qb)={bov} v(xarr.xc3_11.q)={qev} v(xarr.xc3_11.qb)={bev} v(xarr.xc3_12.q)={qov} v(xarr.xc3_12.qb)={bov} v(xarr.xc3_13.q)={qev} v(xarr.xc3_13.qb)={bev} v(xarr.xc3_14.q)={qov} v(xarr.xc3_14.qb)={bov} v(xarr.xc3_15.q)={qev} v(xarr.xc3_15.qb)={bev}
.ic v(xarr.xc4_0.q)={qev} v(xarr.xc4_0.qb)={bev} v(xarr.xc4_1.q)={qov} v(xarr.xc4_1.qb)={bov} v(xarr.xc4_2.q)={qev} v(xarr.xc4_2.qb)={bev} v(xarr.xc4_3.q)={qov} v(xarr.xc4_3.qb)={bov} v(xarr.xc4_4.q)={qev} v(xarr.xc4_4.qb)={bev} v(xarr.xc4_5.q)={qov} v(xarr.xc4_5.qb)={bov} v(xarr.xc4_6.q)={qev} v(xarr.xc4_6.qb)={bev} v(xarr.xc4_7.q)={qov} v(xarr.xc4_7.qb)={bov}
.ic v(xarr.xc4_8.q)={qev} v(xarr.xc4_8.qb)={bev} v(xarr.xc4_9.q)={qov} v(xarr.xc4_9.qb)={bov} v(xarr.xc4_10.q)={qev} v(xarr.xc4_10.qb)={bev} v(xarr.xc4_11.q)={qov} v(xarr.xc4_11.qb)={bov} v(xarr.xc4_12.q)={qev} v(xarr.xc4_12.qb)={bev} v(xarr.xc4_13.q)={qov} v(xarr.xc4_13.qb)={bov} v(xarr.xc4_14.q)={qev} v(xarr.xc4_14.qb)={bev} v(xarr.xc4_15.q)={qov} v(xarr.xc4_15.qb)={bov}
.ic v(xarr.xc5_0.q)={qov} v(xarr.xc5_0.qb)={bov} v(xarr.xc5_1.q)={qev} v(xarr.xc5_1.qb)={bev} v(xarr.xc5_2.q)={qov} v(xarr.xc5_2.qb)={bov} v(xarr.xc5_3.q)={qev} v(xarr.xc5_3.qb)={bev} v(xarr.xc5_4.q)={qov} v(xarr.xc5_4.qb)={bov} v(xarr.xc5_5.q)={qev} v(xarr.xc5_5.qb)={bev} v(xarr.xc5_6.q)={qov} v(xarr.xc5_6.qb)={bov} v(xarr.xc5_7.q)={qev} v(xarr.xc5_7.qb)={bev}
.ic v(xarr.xc5_8.q)={qov} v(xarr.xc5_8.qb)={bov} v(xarr.xc5_9.q)={qev} v(xarr.xc5_9.qb)={bev} v(xarr.xc5_10.q)={qov} v(xarr.xc5_10.qb)={bov} v(xarr.xc5_11.q)={qev} v(xarr.xc5_11.qb)={bev} v(xarr.xc5_12.q)={qov} v(xarr.xc5_12.qb)={bov} v(xarr.xc5_13.q)={qev} v(xarr.xc5_13.qb)={bev} v(xarr.xc5_14.q)={qov} v(xarr.xc5_14.qb)={bov} v(xarr.xc5_15.q)={qev} v(xarr.xc5_15.qb)={bev}
.ic v(xarr.xc6_0.q)={qev} v(xarr.xc6_0.qb)={bev} v(xarr.xc6_1.q)={qov} v(xarr.xc6_1.qb)={bov} v(xarr.xc6_2.q)={qev} v(xarr.xc6_2.qb)={bev} v(xarr.xc6_3.q)={qov} v(xarr.xc6_3.qb)={bov} v(xarr.xc6_4.q)={qev} v(xarr.xc6_4.qb)={bev} v(xarr.xc6_5.q)={qov} v(xarr.xc6_5.qb)={bov} v(xarr.xc6_6.q)={qev} v(xarr.xc6_6.qb)={bev} v(xarr.xc6_7.q)={qov} v(xarr.xc6_7.qb)={bov}
.ic v(xarr.xc6_8.q)={qev} v(xarr.xc6_8.qb)={bev} v(xarr.xc6_9.q)={qov} v(xarr.xc6_9.qb)={bov} v(xarr.xc6_10.q)={qev} v(xarr.xc6_10.qb)={bev} v(xarr.xc6_11.q)={qov} v(xarr.xc6_11.qb)={bov} v(xarr.xc6_12.q)={qev} v(xarr.xc6_12.qb)={bev} v(xarr.xc6_13.q)={qov} v(xarr.xc6_13.qb)={bov} v(xarr.xc6_14.q)={qev} v(xarr.xc6_14.qb)={bev} v(xarr.xc6_15.q)={qov} v(xarr.xc6_15.qb)={bov}
.ic v(xarr.xc7_0.q)={qov} v(xarr.xc7_0.qb)={bov} v(xarr.xc7_1.q)={qev} v(xarr.xc7_1.qb)={bev} v(xarr.xc7_2.q)={qov} v(xarr.xc7_2.qb)={bov} v(xarr.xc7_3.q)={qev} v(xarr.xc7_3.qb)={bev} v(xarr.xc7_4.q)={qov} v(xarr.xc7_4.qb)={bov} v(xarr.xc7_5.q)={qev} v(xarr.xc7_5.qb)={bev} v(xarr.xc7_6.q)={qov} v(xarr.xc7_6.qb)={bov} v(xarr.xc7_7.q)={qev} v(xarr.xc7_7.qb)={bev}
.ic v(xarr.xc7_8.q)={qov} v(xarr.xc7_8.qb)={bov} v(xarr.xc7_9.q)={qev} v(xarr.xc7_9.qb)={bev} v(xarr.xc7_10.q)={qov} v(xarr.xc7_10.qb)={bov} v(xarr.xc7_11.q)={qev} v(xarr.xc7_11.qb)={bev} v(xarr.xc7_12.q)={qov} v(xarr.xc7_12.qb)={bov} v(xarr.xc7_13.q)={qev} v(xarr.xc7_13.qb)={bev} v(xarr.xc7_14.q)={qov} v(xarr.xc7_14.qb)={bov} v(xarr.xc7_15.q)={qev} v(xarr.xc7_15.qb)={bev}
.ic v(xarr.xc8_0.q)={qev} v(xarr.xc8_0.qb)={bev} v(xarr.xc8_1.q)={qov} v(xarr.xc8_1.qb)={bov} v(xarr.xc8_2.q)={qev} v(xarr.xc8_2.qb)={bev} v(xarr.xc8_3.q)={qov} v(xarr.xc8_3.qb)={bov} v(xarr.xc8_4.q)={qev} v(xarr.xc8_4.qb)={bev} v(xarr.xc8_5.q)={qov} v(xarr.xc8_5.qb)={bov} v(xarr.xc8_6.q)={qev} v(xarr.xc8_6.qb)={bev} v(xarr.xc8_7.q)={qov} v(xarr.xc8_7.qb)={bov}
.ic v(xarr.xc8_8.q)={qev} v(xarr.xc8_8.qb)={bev} v(xarr.xc8_9.q)={qov} v(xarr.xc8_9.qb)={bov} v(xarr.xc8_10.q)={qev} v(xarr.xc8_10.qb)={bev} v(xarr.xc8_11.q)={qov} v(xarr.xc8_11.qb)={bov} v(xarr.xc8_12.q)={qev} v(xarr.xc8_12.qb)={bev} v(xarr.xc8_13.q)={qov} v(xarr.xc8_13.qb)={bov} v(xarr.xc8_14.q)={qev} v(xarr.xc8_14.qb)={bev} v(xarr.xc8_15.q)={qov} v(xarr.xc8_15.qb)={bov}
.ic v(xarr.xc9_0.q)={qov} v(xarr.xc9_0.qb)={bov} v(xarr.xc9_1.q)={qev} v(xarr.xc9_1.qb)={bev} v(xarr.xc9_2.q)={qov} v(xarr.xc9_2.qb)={bov} v(xarr.xc9_3.q)={qev} v(xarr.xc9_3.qb)={bev} v(xarr.xc9_4.q)={qov} v(xarr.xc9_4.qb)={bov} v(xarr.xc9_5.q)={qev} v(xarr.xc9_5.qb)={bev} v(xarr.xc9_6.q)={qov} v(xarr.xc9_6.qb)={bov} v(xarr.xc9_7.q)={qev} v(xarr.xc9_7.qb)={bev}
.ic v(xarr.xc9_8.q)={qov} v(xarr.xc9_8.qb)={bov} v(xarr.xc9_9.q)={qev} v(xarr.xc9_9.qb)={bev} v(xarr.xc9_10.q)={qov} v(xarr.xc9_10.qb)={bov} v(xarr.xc9_11.q)={qev} v(xarr.xc9_11.qb)={bev} v(xarr.xc9_12.q)={qov} v(xarr.xc9_12.qb)={bov} v(xarr.xc9_13.q)={qev} v(xarr.xc9_13.qb)={bev} v(xarr.xc9_14.q)={qov} v(xarr.xc9_14.qb)={bov} v(xarr.xc9_15.q)={qev} v(xarr.xc9_15.qb)={bev}
.ic v(xarr.xc10_0.q)={qev} v(xarr.xc10_0.qb)={bev} v(xarr.xc10_1.q)={qov} v(xarr.xc10_1.qb)={bov} v(xarr.xc10_2.q)={qev} v(xarr.xc10_2.qb)={bev} v(xarr.xc10_3.q)={qov} v(xarr.xc10_3.qb)={bov} v(xarr.xc10_4.q)={qev} v(xarr.xc10_4.qb)={bev} v(xarr.xc10_5.q)={qov} v(xarr.xc10_5.qb)={bov} v(xarr.xc10_6.q)={qev} v(xarr.xc10_6.qb)={bev} v(xarr.xc10_7.q)={qov} v(xarr.xc10_7.qb)={bov}
.ic v(xarr.xc10_8.q)={qev} v(xarr.xc10_8.qb)={bev} v(xarr.xc10_9.q)={qov} v(xarr.xc10_9.qb)={bov} v(xarr.xc10_10.q)={qev} v(xarr.xc10_10.qb)={bev} v(xarr.xc10_11.q)={qov} v(xarr.xc10_11.qb)={bov} v(xarr.xc10_12.q)={qev} v(xarr.xc10_12.qb)={bev} v(xarr.xc10_13.q)={qov} v(xarr.xc10_13.qb)={bov} v(xarr.xc10_14.q)={qev} v(xarr.xc10_14.qb)={bev} v(xarr.xc10_15.q)={qov} v(xarr.xc10_15.qb)={bov}
.ic v(xarr.xc11_0.q)={qov} v(xarr.xc11_0.qb)={bov} v(xarr.xc11_1.q)={qev} v(xarr.xc11_1.qb)={bev} v(xarr.xc11_2.q)={qov} v(xarr.xc11_2.qb)={bov} v(xarr.xc11_3.q)={qev} v(xarr.xc11_3.qb)={bev} v(xarr.xc11_4.q)={qov} v(xarr.xc11_4.qb)={bov} v(xarr.xc11_5.q)={qev} v(xarr.xc11_5.qb)={bev} v(xarr.xc11_6.q)={qov} v(xarr.xc11_6.qb)={bov} v(xarr.xc11_7.q)={qev} v(xarr.xc11_7.qb)={bev}
.ic v(xarr.xc11_8.q)={qov} v(xarr.xc11_8.qb)={bov} v(xarr.xc11_9.q)={qev} v(xarr.xc11_9.qb)={bev} v(xarr.xc11_10.q)={qov} v(xarr.xc11_10.qb)={bov} v(xarr.xc11_11.q)={qev} v(xarr.xc11_11.qb)={bev} v(xarr.xc11_12.q)={qov} v(xarr.xc11_12.qb)={bov} v(xarr.xc11_13.q)={qev} v(xarr.xc11_13.qb)={bev} v(xarr.xc11_14.q)={qov} v(xarr.xc11_14.qb)={bov} v(xarr.xc11_15.q)={qev} v(xarr.xc11_15.qb)={bev}
.ic v(xarr.xc12_0.q)={qev} v(xarr.xc12_0.qb)={bev} v(xarr.xc12_1.q)={qov} v(xarr.xc12_1.qb)={bov} v(xarr.xc12_2.q)={qev} v(xarr.xc12_2.qb)={bev} v(xarr.xc12_3.q)={qov} v(xarr.xc12_3.qb)={bov} v(xarr.xc12_4.q)={qev} v(xarr.xc12_4.qb)={bev} v(xarr.xc12_5.q)={qov} v(xarr.xc12_5.qb)={bov} v(xarr.xc12_6.q)={qev} v(xarr.xc12_6.qb)={bev} v(xarr.xc12_7.q)={qov} v(xarr.xc12_7.qb)={bov}
.ic v(xarr.xc12_8.q)={qev} v(xarr.xc12_8.qb)={bev} v(xarr.xc12_9.q)={qov} v(xarr.xc12_9.qb)={bov} v(xarr.xc12_10.q)={qev} v(xarr.xc12_10.qb)={bev} v(xarr.xc12_11.q)={qov} v(xarr.xc12_11.qb)={bov} v(xarr.xc12_12.q)={qev} v(xarr.xc12_12.qb)={bev} v(xarr.xc12_13.q)={qov} v(xarr.xc12_13.qb)={bov} v(xarr.xc12_14.q)={qev} v(xarr.xc12_14.qb)={bev} v(xarr.xc12_15.q)={qov} v(xarr.xc12_15.qb)={bov}
.ic v(xarr.xc13_0.q)={qov} v(xarr.xc13_0.qb)={bov} v(xarr.xc13_1.q)={qev} v(xarr.xc13_1.qb)={bev} v(xarr.xc13_2.q)={qov} v(xarr.xc13_2.qb)={bov} v(xarr.xc13_3.q)={qev} v(xarr.xc13_3.qb)={bev} v(xarr.xc13_4.q)={qov} v(xarr.xc13_4.qb)={bov} v(xarr.xc13_5.q)={qev} v(xarr.xc13_5.qb)={bev} v(xarr.xc13_6.q)={qov} v(xarr.xc13_6.qb)={bov} v(xarr.xc13_7.q)={qev} v(xarr.xc13_7.qb)={bev}
.ic v(xarr.xc13_8.q)={qov} v(xarr.xc13_8.qb)={bov} v(xarr.xc13_9.q)={qev} v(xarr.xc13_9.qb)={bev} v(xarr.xc13_10.q)={qov} v(xarr.xc13_10.qb)={bov} v(xarr.xc13_11.q)={qev} v(xarr.xc13_11.qb)={bev} v(xarr.xc13_12.q)={qov} v(xarr.xc13_12.qb)={bov} v(xarr.xc13_13.q)={qev} v(xarr.xc13_13.qb)={bev} v(xarr.xc13_14.q)={qov} v(xarr.xc13_14.qb)={bov} v(xarr.xc13_15.q)={qev} v(xarr.xc13_15.qb)={bev}
.ic v(xarr.xc14_0.q)={qev} v(xarr.xc14_0.qb)={bev} v(xarr.xc14_1.q)={qov} v(xarr.xc14_1.qb)={bov} v(xarr.xc14_2.q)={qev} v(xarr.xc14_2.qb)={bev} v(xarr.xc14_3.q)={qov} v(xarr.xc14_3.qb)={bov} v(xarr.xc14_4.q)={qev} v(xarr.xc14_4.qb)={bev} v(xarr.xc14_5.q)={qov} v(xarr.xc14_5.qb)={bov} v(xarr.xc14_6.q)={qev} v(xarr.xc14_6.qb)={bev} v(xarr.xc14_7.q)={qov} v(xarr.xc14_7.qb)={bov}
.ic v(xarr.xc14_8.q)={qev} v(xarr.xc14_8.qb)={bev} v(xarr.xc14_9.q)={qov} v(xarr.xc14_9.qb)={bov} v(xarr.xc14_10.q)={qev} v(xarr.xc14_10.qb)={bev} v(xarr.xc14_11.q)={qov} v(xarr.xc14_11.qb)={bov} v(xarr.xc14_12.q)={qev} v(xarr.xc14_12.qb)={bev} v(xarr.xc14_13.q)={qov} v(xarr.xc14_13.qb)={bov} v(xarr.xc14_14.q)={qev} v(xarr.xc14_14.qb)={bev} v(xarr.xc14_15.q)={qov} v(xarr.xc14_15.qb)={bov}
.ic v(xarr.xc15_0.q)={qov} v(xarr.xc15_0.qb)={bov} v(xarr.xc15_1.q)={qev} v(xarr.xc15_1.qb)={bev} v(xarr.xc15_2.q)={qov} v(xarr.xc15_2.qb)={bov} v(xarr.xc15_3.q)={qev} v(xarr.xc15_3.qb)={bev} v(xarr.xc15_4.q)={qov} v(xarr.xc15_4.qb)={bov} v(xarr.xc15_5.q)={qev} v(xarr.xc15_5.qb)={bev} v(xarr.xc15_6.q)={qov} v(xarr.xc15_6.qb)={bov} v(xarr.xc15_7.q)={qev} v(xarr.xc15_7.qb)={bev}
.ic v(xarr.xc15_8.q)={qov} v(xarr.xc15_8.qb)={bov} v(xarr.xc15_9.q)={qev} v(xarr.xc15_9.qb)={bev} v(xarr.xc15_10.q)={qov} v(xarr.xc15_10.qb)={bov} v(xarr.xc15_11.q)={qev} v(xarr.xc15_11.qb)={bev} v(xarr.xc15_12.q)={qov} v(xarr.xc15_12.qb)={bov} v(xarr.xc15_13.q)={qev} v(xarr.xc15_13.qb)={bev} v(xarr.xc15_14.q)={qov} v(xarr.xc15_14.qb)={bov} v(xarr.xc15_15.q)={qev} v(xarr.xc15_15.qb)={bev}

* 200 ns: the nodes settle from their .ic values within a few ns; the window is the last 50 ns.
.tran 1n 200n

.control
* Each run makes a new plot, so a measure that failed leaves no vector behind in it: the let
* that uses it stops the deck, and neither that pattern's figure nor array_ua is printed.
* -i(source) is the current that the source delivers into the array.
save i(vdd) i(vg1) i(vwb) i(vrb)
* pattern all0
alterparam qe=0
alterparam qo=0
reset
run
meas tran all0_ivdd avg i(vdd) from=150n to=200n
meas tran all0_ig1 avg i(vg1) from=150n to=200n
meas tran all0_iwbl avg i(vwb) from=150n to=200n
meas tran all0_irbl avg i(vrb) from=150n to=200n
let iua = -1e6*(all0_ivdd + all0_ig1 + all0_iwbl + all0_irbl)
set all0 = "$&iua"
echo "all0_ua = $all0"
* pattern all1
alterparam qe=1
alterparam qo=1
reset
run
meas tran all1_ivdd avg i(vdd) from=150n to=200n
meas tran all1_ig1 avg i(vg1) from=150n to=200n
meas tran all1_iwbl avg i(vwb) from=150n to=200n
meas tran all1_irbl avg i(vrb) from=150n to=200n
let iua = -1e6*(all1_ivdd + all1_ig1 + all1_iwbl + all1_irbl)
set all1 = "$&iua"
echo "all1_ua = $all1"
* pattern check
alterparam qe=0
alterparam qo=1
reset
run
meas tran check_ivdd avg i(vdd) from=150n to=200n
meas tran check_ig1 avg i(vg1) from=150n to=200n
meas tran check_iwbl avg i(vwb) from=150n to=200n
meas tran check_irbl avg i(vrb) from=150n to=200n
let iua = -1e6*(check_ivdd + check_ig1 + check_iwbl + check_irbl)
set check = "$&iua"
echo "check_ua = $check"
let worst = max($all0, max($all1, $check))
echo "array_ua = $&worst"
.endc
.end
