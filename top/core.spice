* dram_core
.include column.spice

* control: pin buffers, timer and row decoder
.subckt dram_control go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre wlen saep_n saen sar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd vss
xrails go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre wlen saep_n saen sar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd vdd vdd vss dram_control_rails
.ends

* the same, with a supply for each block
.subckt dram_control_rails go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre wlen saep_n saen sar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd_buffer vdd_timer vdd_decoder vss

* pin buffers
xbgo go gob vdd_buffer vss input_buffer
xbrd rd rdb vdd_buffer vss input_buffer
xbwr wr wrb vdd_buffer vss input_buffer
xbra3 ra3 ra3b vdd_buffer vss input_buffer
xbra2 ra2 ra2b vdd_buffer vss input_buffer
xbra1 ra1 ra1b vdd_buffer vss input_buffer
xbra0 ra0 ra0b vdd_buffer vss input_buffer
xbwm1 wm1 wm1b vdd_buffer vss input_buffer
xbwm0 wm0 wm0b vdd_buffer vss input_buffer
xbd15 d15 db15 vdd_buffer vss input_buffer
xbd14 d14 db14 vdd_buffer vss input_buffer
xbd13 d13 db13 vdd_buffer vss input_buffer
xbd12 d12 db12 vdd_buffer vss input_buffer
xbd11 d11 db11 vdd_buffer vss input_buffer
xbd10 d10 db10 vdd_buffer vss input_buffer
xbd9 d9 db9 vdd_buffer vss input_buffer
xbd8 d8 db8 vdd_buffer vss input_buffer
xbd7 d7 db7 vdd_buffer vss input_buffer
xbd6 d6 db6 vdd_buffer vss input_buffer
xbd5 d5 db5 vdd_buffer vss input_buffer
xbd4 d4 db4 vdd_buffer vss input_buffer
xbd3 d3 db3 vdd_buffer vss input_buffer
xbd2 d2 db2 vdd_buffer vss input_buffer
xbd1 d1 db1 vdd_buffer vss input_buffer
xbd0 d0 db0 vdd_buffer vss input_buffer

xtim gob rdb wrb wm1b wm0b pre wlen dwlen saep_n saen sar_n wen1 wen0 dlat vdd_timer vss timer
xdec ra3b ra2b ra1b ra0b wlen dwlen wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb vdd_decoder vss row_decoder

* control wiring
* the pin buffers, the timer and the predecoder sit beside the sense row, so each of these lines runs about
* 10 um of metal 2 at 0.1 fF/um to its block or to the first column; the data lines run on along the sense
* row to their column, 20 um on average
cgob gob vss 1f
crdb rdb vss 1f
cwrb wrb vss 1f
cwm1b wm1b vss 1f
cwm0b wm0b vss 1f
cra3b ra3b vss 1f
cra2b ra2b vss 1f
cra1b ra1b vss 1f
cra0b ra0b vss 1f
cpre pre vss 1f
cwlen wlen vss 1f
cdwlen dwlen vss 1f
csaep saep_n vss 1f
csaen saen vss 1f
csar sar_n vss 1f
cwen1 wen1 vss 1f
cwen0 wen0 vss 1f
cdlat dlat vss 1f
cdb15 db15 vss 2f
cdb14 db14 vss 2f
cdb13 db13 vss 2f
cdb12 db12 vss 2f
cdb11 db11 vss 2f
cdb10 db10 vss 2f
cdb9 db9 vss 2f
cdb8 db8 vss 2f
cdb7 db7 vss 2f
cdb6 db6 vss 2f
cdb5 db5 vss 2f
cdb4 db4 vss 2f
cdb3 db3 vss 2f
cdb2 db2 vss 2f
cdb1 db1 vss 2f
cdb0 db0 vss 2f
.ends

* array: two mats on either side of 16 column slices
* column 7 takes its sense enables from vsaep_n, vsaen and vsar_n, and columns 6 and 8 from the n set,
* so a bench can hold the victim's or its neighbours' latches off
.subckt dram_array wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre saep_n saen sar_n vsaep_n vsaen vsar_n nsaep_n nsaen nsar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd vss
xrails wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre saep_n saen sar_n vsaep_n vsaen vsar_n nsaep_n nsaen nsar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd vdd vdd vss dram_array_rails
.ends

* the same, with a supply for the mats, the latches and the column i/o
.subckt dram_array_rails wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre saep_n saen sar_n vsaep_n vsaen vsar_n nsaep_n nsaen nsar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd_mat vdd_sense vdd_io vss

xmt bt15 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 dwlt pre vblp vdd_mat vss mat
xmb bb15 bb14 bb13 bb12 bb11 bb10 bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlb pre vblp vdd_mat vss mat

xc0 bt0 bb0 pre vblp saep_n saen sar_n db0 wen0 dlat dout0 vdd_sense vdd_io vss column_rails
xc1 bt1 bb1 pre vblp saep_n saen sar_n db1 wen0 dlat dout1 vdd_sense vdd_io vss column_rails
xc2 bt2 bb2 pre vblp saep_n saen sar_n db2 wen0 dlat dout2 vdd_sense vdd_io vss column_rails
xc3 bt3 bb3 pre vblp saep_n saen sar_n db3 wen0 dlat dout3 vdd_sense vdd_io vss column_rails
xc4 bt4 bb4 pre vblp saep_n saen sar_n db4 wen0 dlat dout4 vdd_sense vdd_io vss column_rails
xc5 bt5 bb5 pre vblp saep_n saen sar_n db5 wen0 dlat dout5 vdd_sense vdd_io vss column_rails
xc6 bt6 bb6 pre vblp nsaep_n nsaen nsar_n db6 wen0 dlat dout6 vdd_sense vdd_io vss column_rails
xc7 bt7 bb7 pre vblp vsaep_n vsaen vsar_n db7 wen0 dlat dout7 vdd_sense vdd_io vss column_rails
xc8 bt8 bb8 pre vblp nsaep_n nsaen nsar_n db8 wen1 dlat dout8 vdd_sense vdd_io vss column_rails
xc9 bt9 bb9 pre vblp saep_n saen sar_n db9 wen1 dlat dout9 vdd_sense vdd_io vss column_rails
xc10 bt10 bb10 pre vblp saep_n saen sar_n db10 wen1 dlat dout10 vdd_sense vdd_io vss column_rails
xc11 bt11 bb11 pre vblp saep_n saen sar_n db11 wen1 dlat dout11 vdd_sense vdd_io vss column_rails
xc12 bt12 bb12 pre vblp saep_n saen sar_n db12 wen1 dlat dout12 vdd_sense vdd_io vss column_rails
xc13 bt13 bb13 pre vblp saep_n saen sar_n db13 wen1 dlat dout13 vdd_sense vdd_io vss column_rails
xc14 bt14 bb14 pre vblp saep_n saen sar_n db14 wen1 dlat dout14 vdd_sense vdd_io vss column_rails
xc15 bt15 bb15 pre vblp saep_n saen sar_n db15 wen1 dlat dout15 vdd_sense vdd_io vss column_rails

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

* macro core
.subckt dram_core go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd vss
xrails go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd vdd vdd vdd vdd vdd vss dram_core_rails
.ends

* the same, with a supply for each block
.subckt dram_core_rails go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd_buffer vdd_timer vdd_decoder vdd_mat vdd_sense vdd_io vss
xctl go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre wlen saep_n saen sar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd_buffer vdd_timer vdd_decoder vss dram_control_rails
xarr wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre saep_n saen sar_n saep_n saen sar_n saep_n saen sar_n wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd_mat vdd_sense vdd_io vss dram_array_rails
.ends
