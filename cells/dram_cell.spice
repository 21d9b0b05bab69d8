* dram_cell
.subckt dram_cell bl wl vdd vss

* access device
* l=0.5 for subthreshold leakage and matching; w=0.42 is the kit minimum
* the storage-node diffusion runs under the 2 um storage gate, so as/ps count that width
xacc bl wl sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.061 pd=0.71 as=0.54 ps=2.96

* storage capacitor
* gate is the plate (vdd), inverted channel is the storage node
* 2 x 1.5 um gives 32 fF at 0 V to 27.5 fF at 0.8 V on the node (tt, plate at 1.8 V), above the 22 fF budget
xcap sn vdd sn vss sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0 pd=0 as=0 ps=0
.ends
