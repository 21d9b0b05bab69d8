* dram_slice
.include core.spice

* array with live columns 5 to 12
* the other eight columns keep only their precharge, so their lines precharge and float as in the macro, and a
* column_load puts their latch's and column i/o's gates on the shared lines; they have no DOUT
.subckt dram_slice wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre saep_n saen sar_n vsaep_n vsaen vsar_n nsaep_n nsaen nsar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 vblp vdd vss

xmt bt15 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 dwlt pre vblp vdd vss mat
xmb bb15 bb14 bb13 bb12 bb11 bb10 bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlb pre vblp vdd vss mat

* live columns
* the held group (7, and 11 with its neighbours 10 and 12) takes the v enables, the victim's neighbours 6 and 8
* the n enables
xc5 bt5 bb5 pre vblp saep_n saen sar_n db5 wen0 dlat dout5 vdd vss column
xc6 bt6 bb6 pre vblp nsaep_n nsaen nsar_n db6 wen0 dlat dout6 vdd vss column
xc7 bt7 bb7 pre vblp vsaep_n vsaen vsar_n db7 wen0 dlat dout7 vdd vss column
xc8 bt8 bb8 pre vblp nsaep_n nsaen nsar_n db8 wen1 dlat dout8 vdd vss column
xc9 bt9 bb9 pre vblp saep_n saen sar_n db9 wen1 dlat dout9 vdd vss column
xc10 bt10 bb10 pre vblp vsaep_n vsaen vsar_n db10 wen1 dlat dout10 vdd vss column
xc11 bt11 bb11 pre vblp vsaep_n vsaen vsar_n db11 wen1 dlat dout11 vdd vss column
xc12 bt12 bb12 pre vblp vsaep_n vsaen vsar_n db12 wen1 dlat dout12 vdd vss column

* precharged columns
xp0 bt0 bb0 pre vblp vdd vss precharge
xp1 bt1 bb1 pre vblp vdd vss precharge
xp2 bt2 bb2 pre vblp vdd vss precharge
xp3 bt3 bb3 pre vblp vdd vss precharge
xp4 bt4 bb4 pre vblp vdd vss precharge
xp13 bt13 bb13 pre vblp vdd vss precharge
xp14 bt14 bb14 pre vblp vdd vss precharge
xp15 bt15 bb15 pre vblp vdd vss precharge

* enable loads of the precharged columns
xl0 pre saep_n saen sar_n db0 wen0 dlat vdd vss column_load
xl1 pre saep_n saen sar_n db1 wen0 dlat vdd vss column_load
xl2 pre saep_n saen sar_n db2 wen0 dlat vdd vss column_load
xl3 pre saep_n saen sar_n db3 wen0 dlat vdd vss column_load
xl4 pre saep_n saen sar_n db4 wen0 dlat vdd vss column_load
xl13 pre saep_n saen sar_n db13 wen1 dlat vdd vss column_load
xl14 pre saep_n saen sar_n db14 wen1 dlat vdd vss column_load
xl15 pre saep_n saen sar_n db15 wen1 dlat vdd vss column_load

* residual coupling over the shields
* no extraction sees coupling through a grounded shield, so each adjacent pair of lines gets the coupling that
* Magic extracts between two of the mat's bit lines drawn without shields (0.431 fF over 24.9 um, from
* layout/unshielded.py) times the shielded to unshielded ratio measured for the published technique (0.25 fF
* against 5.98 fF, "Effect of Shield Line on Noise Margin and Refresh Time of Planar DRAM Cell for Embedded
* Application", section III, Table 1): 0.018 fF in the mat and the same again over the sense row's 25 um
ccbt0 bt0 bt1 0.036f
ccbt1 bt1 bt2 0.036f
ccbt2 bt2 bt3 0.036f
ccbt3 bt3 bt4 0.036f
ccbt4 bt4 bt5 0.036f
ccbt5 bt5 bt6 0.036f
ccbt6 bt6 bt7 0.036f
ccbt7 bt7 bt8 0.036f
ccbt8 bt8 bt9 0.036f
ccbt9 bt9 bt10 0.036f
ccbt10 bt10 bt11 0.036f
ccbt11 bt11 bt12 0.036f
ccbt12 bt12 bt13 0.036f
ccbt13 bt13 bt14 0.036f
ccbt14 bt14 bt15 0.036f
ccbb0 bb0 bb1 0.036f
ccbb1 bb1 bb2 0.036f
ccbb2 bb2 bb3 0.036f
ccbb3 bb3 bb4 0.036f
ccbb4 bb4 bb5 0.036f
ccbb5 bb5 bb6 0.036f
ccbb6 bb6 bb7 0.036f
ccbb7 bb7 bb8 0.036f
ccbb8 bb8 bb9 0.036f
ccbb9 bb9 bb10 0.036f
ccbb10 bb10 bb11 0.036f
ccbb11 bb11 bb12 0.036f
ccbb12 bb12 bb13 0.036f
ccbb13 bb13 bb14 0.036f
ccbb14 bb14 bb15 0.036f
.ends

* column_load
* the gates that a column's sense_amp and column_io put on the shared lines, one device per line and type
* with the widths summed at the same length; sources, drains and bodies sit on the rail
.subckt column_load pre saep_n saen sar_n din wen dlat vdd vss

* sense amplifier
* saep_n: both isolation devices and the common-source pfet
xiso vss saep_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0 as=0 pd=0 ps=0
xsrc vdd saep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0
xnsrc vss saen vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0 as=0 pd=0 ps=0
xrsrc vdd sar_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0 as=0 pd=0 ps=0

* column i/o
* din: the write complement inverter; dlat: strobe inverter, read gate and keeper
xdinn vss din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0
xdinp vdd din vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
xpass vss wen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0
xlatn vss dlat vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0 as=0 pd=0 ps=0
xlatp vdd dlat vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0 as=0 pd=0 ps=0

* enable wiring across the slice, as in column
cpre pre vss 0.25f
csaep saep_n vss 0.25f
csaen saen vss 0.25f
csar sar_n vss 0.25f
cdlat dlat vss 0.25f
cwen wen vss 0.25f
.ends
