* The configuration register's lo_clk input as the LO monitor sees it
* The routed register takes lo_clk into one sg13g2_buf_4 at the root of its clock tree
* (sizes from the standard-cell netlist), which drives two more buffers, and a short wire.

.subckt reg_clk lo_clk vdd vss
xclk1n clkneg lo_clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xclk1p clkneg lo_clk vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2 ad=0.3192p as=0.5712p pd=2.44u ps=4.72u
xclk2n clkpos clkneg vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=0.5624p as=0.7844p pd=4.48u ps=6.56u
xclk2p clkpos clkneg vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.8512p as=1.187p pd=6u ps=8.84u
cwire lo_clk vss 10f
ctree clkpos vss 20f   ; the next two buffers' inputs and their wire
.ends reg_clk
