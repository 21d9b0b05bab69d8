* dram_core
.include column.spice

* control: pin buffers, timer and row decoder
.subckt dram_control go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre wlen saep_n saen wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd vss

* pin buffers
xbgo go gob vdd vss input_buffer
xbrd rd rdb vdd vss input_buffer
xbwr wr wrb vdd vss input_buffer
xbra3 ra3 ra3b vdd vss input_buffer
xbra2 ra2 ra2b vdd vss input_buffer
xbra1 ra1 ra1b vdd vss input_buffer
xbra0 ra0 ra0b vdd vss input_buffer
xbwm1 wm1 wm1b vdd vss input_buffer
xbwm0 wm0 wm0b vdd vss input_buffer
xbd15 d15 db15 vdd vss input_buffer
xbd14 d14 db14 vdd vss input_buffer
xbd13 d13 db13 vdd vss input_buffer
xbd12 d12 db12 vdd vss input_buffer
xbd11 d11 db11 vdd vss input_buffer
xbd10 d10 db10 vdd vss input_buffer
xbd9 d9 db9 vdd vss input_buffer
xbd8 d8 db8 vdd vss input_buffer
xbd7 d7 db7 vdd vss input_buffer
xbd6 d6 db6 vdd vss input_buffer
xbd5 d5 db5 vdd vss input_buffer
xbd4 d4 db4 vdd vss input_buffer
xbd3 d3 db3 vdd vss input_buffer
xbd2 d2 db2 vdd vss input_buffer
xbd1 d1 db1 vdd vss input_buffer
xbd0 d0 db0 vdd vss input_buffer

xtim gob rdb wrb wm1b wm0b pre wlen saep_n saen wen1 wen0 dlat vdd vss timer
xdec ra3b ra2b ra1b ra0b wlen wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb vdd vss row_decoder
.ends

* array: two mats on either side of 16 column slices
* column 7 takes its sense enables from vsaep_n and vsaen, and columns 6 and 8 from nsaep_n and nsaen,
* so a bench can hold the victim's or its neighbours' latches off
.subckt dram_array wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre saep_n saen vsaep_n vsaen nsaep_n nsaen wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd vss

xmt bt15 bt14 bt13 bt12 bt11 bt10 bt9 bt8 bt7 bt6 bt5 bt4 bt3 bt2 bt1 bt0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 dwlt pre vblp vdd vss mat
xmb bb15 bb14 bb13 bb12 bb11 bb10 bb9 bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlb pre vblp vdd vss mat

xc0 bt0 bb0 pre vblp saep_n saen db0 wen0 dlat dout0 vdd vss column
xc1 bt1 bb1 pre vblp saep_n saen db1 wen0 dlat dout1 vdd vss column
xc2 bt2 bb2 pre vblp saep_n saen db2 wen0 dlat dout2 vdd vss column
xc3 bt3 bb3 pre vblp saep_n saen db3 wen0 dlat dout3 vdd vss column
xc4 bt4 bb4 pre vblp saep_n saen db4 wen0 dlat dout4 vdd vss column
xc5 bt5 bb5 pre vblp saep_n saen db5 wen0 dlat dout5 vdd vss column
xc6 bt6 bb6 pre vblp nsaep_n nsaen db6 wen0 dlat dout6 vdd vss column
xc7 bt7 bb7 pre vblp vsaep_n vsaen db7 wen0 dlat dout7 vdd vss column
xc8 bt8 bb8 pre vblp nsaep_n nsaen db8 wen1 dlat dout8 vdd vss column
xc9 bt9 bb9 pre vblp saep_n saen db9 wen1 dlat dout9 vdd vss column
xc10 bt10 bb10 pre vblp saep_n saen db10 wen1 dlat dout10 vdd vss column
xc11 bt11 bb11 pre vblp saep_n saen db11 wen1 dlat dout11 vdd vss column
xc12 bt12 bb12 pre vblp saep_n saen db12 wen1 dlat dout12 vdd vss column
xc13 bt13 bb13 pre vblp saep_n saen db13 wen1 dlat dout13 vdd vss column
xc14 bt14 bb14 pre vblp saep_n saen db14 wen1 dlat dout14 vdd vss column
xc15 bt15 bb15 pre vblp saep_n saen db15 wen1 dlat dout15 vdd vss column
.ends

* macro core
.subckt dram_core go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd vss
xctl go rd wr ra3 ra2 ra1 ra0 wm1 wm0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre wlen saep_n saen wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 vdd vss dram_control
xarr wlt7 wlt6 wlt5 wlt4 wlt3 wlt2 wlt1 wlt0 wlb7 wlb6 wlb5 wlb4 wlb3 wlb2 wlb1 wlb0 dwlt dwlb pre saep_n saen saep_n saen saep_n saen wen1 wen0 dlat db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vblp vdd vss dram_array
.ends
