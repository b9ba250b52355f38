* sram_bitcell: 8T low-leakage cell, decoupled read buffer, column-gated footer write.
* Ports: WWL RWL G1 WBL RBL VDD VSS
*   Q is the written node (WBL side), QB its complement. A stored 0 (Q = 0, QB = 1) turns
*   MRB on, so a read of 0 discharges the precharged RBL; Q is never loaded by a read.
* Device choice (sizes swept at tt, ss_cold, sf_cold, fs_cold and ff_hot; see docs/failures.md):
*   at VDD = 0.9 V and 0 C the standard nfet_01v8 has about 0.12 V of overdrive, so every
*   nfet of the cell is nfet_01v8_lvt; both pull-ups are minimum pfet_01v8_hvt (the standard
*   pfet leaks about 5 nA/um at ff_hot, the hvt 0.007 nA/um). lvt nfets leak 0.015 to
*   0.08 nA/um at ff_hot, far under the 5.9 nA a cell that the 1.5 uA row leaves.
* Junctions: ad/as = W x 0.29 um (contacted diffusion), pd/ps = 2 W + 0.58 um, since the kit's
* default of zero would leave storage nodes and bitlines unloaded.
.subckt sram_bitcell WWL RWL G1 WBL RBL VDD VSS
* --- Q inverter (gate QB) ---
* MPL: minimum hvt pull-up, weak, so a write of 0 through MNA wins at once at every corner.
XMPL Q   QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNL + MNF: the footed pull-down. In series they must hold a half-selected Q = 0 against the
* boosted MNA with WBL at VDD: 1.2 um each keeps that excursion near 13% of VDD at fs_cold
* (lvt, L = 0.15: the most current for the least storage-node capacitance).
XMNL Q   QB F   VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* MNF: footer, gate on the column's G1. G1 low (write, selected column) cuts Q's pull-down
* for the write pulse; no node is shared with another cell.
XMNF F   G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* --- QB inverter (gate Q), trip set low so a footer-cut write of 1 completes (R1) ---
* Q rises only to about VWL - Vt(MNA) = 0.6 V at the cold corners, so QB must fall with
* MNR in weak inversion: a wide lvt MNR whose longer channel has a lower threshold in this
* kit (0.54 V at L = 0.5 against 0.75 V at L = 0.15, fs_cold). MPR must raise QB within the
* write-0 pulse at the slow-pfet corners (ss_cold, sf_cold), where a minimum hvt pfet is
* barely on at 0.9 V and the write of 0 failed: a standard pfet, 0.7 um (QB to 0.8 VDD in
* 2.7 ns at ss_cold and 4.0 ns at sf_cold; write-1 time at fs_cold moves by 0.1 ns). It is the
* cell's largest leak at ff_hot (about 3.6 nA when Q = 1).
XMPR QB  Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMNR QB  Q  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- write access ---
* MNA: the single write access, lvt at the smallest modelled width, L = 1.0: the long channel
* lowers its threshold, so Q rises higher for a write of 1, while its drive stays low
* enough that the footed stack holds a half-selected 0.
XMNA WBL WWL Q  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- decoupled read buffer ---
* MRA (gate RWL, boosted) over MRB (gate QB): lvt 0.55 um each, about 15 uA at fs_cold, ample
* for the 2.5 ns RBL budget; small, so MRB adds little to QB's load during a write of 0.
XMRA RBL RWL X  VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMRB X   QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends sram_bitcell
