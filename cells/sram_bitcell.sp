* sram_bitcell: 8T cell with a footed write side and a decoupled read buffer
* Junctions: ad/as = W x 0.29 um, pd/ps = 2 W + 0.58 um (the kit's default is zero).
.subckt sram_bitcell WWL RWL G1 WBL RBL VDD VSS
* Q inverter (gate QB)
* MPL: standard pfet, not hvt, so Q is pulled up as soon as QB starts to fall; 4 to 10 mV
* more WM1 than at L = 0.18 (15 ns pulse). Leaks about 2 nA at ff_hot while Q = 0.
XMPL Q   QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MNL + MNF: footed pull-down, 1.2 um each, to hold a half-selected Q = 0 against MNA
* (excursion 21% of VDD at fs_cold, disturb)
XMNL Q   QB F   VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNF F   G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* QB inverter (gate Q), trip set low so a footer-cut write of 1 completes (R1)
* MPR: standard pfet 0.7 um, L = 0.15: it must raise QB within a write of 0 at sf_cold, where
* the pfet is slow; at L = 0.18 WM0 fell to 88 to 123 mV there. Largest leak of the cell
* (about 3.6 nA at ff_hot while Q = 1).
XMPR QB  Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* MNR: Q rises only to about VWL - Vt(MNA), so MNR pulls QB in weak inversion; lvt, wide,
* L = 0.7 for its lower threshold in this kit (3 to 5 mV more WM1 than L = 0.5 or 1.0)
XMNR QB  Q  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.7 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Write access
* MNA: lvt at the smallest modelled width. L = 0.5 gave the most WM1 (5 to 9 mV more than
* 0.35, 0.7 or 1.0 at ss_cold): less gate charge kicked into Q as WWL falls than at L = 1.0,
* a lower threshold than at L = 0.35. At 0.6 um, with a 1.0 um stack, the excursion was 32%.
XMNA WBL WWL Q  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decoupled read buffer
* MRA (gate RWL, boosted) over MRB (gate QB): lvt 0.55 um each, about 15 uA at fs_cold, ample
* for the 2.5 ns RBL budget; small, so MRB adds little to QB's load.
XMRA RBL RWL X  VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMRB X   QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends sram_bitcell
