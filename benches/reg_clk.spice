* The configuration register's lo_clk input as the LO monitor sees it: the clock pin of one
* sg13g2_dfrbp_1 (its two clock inverters, sizes from the standard-cell netlist) and a short wire

.subckt reg_clk lo_clk vdd vss
xclk1n clkneg lo_clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
xclk1p clkneg lo_clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
xclk2n clkpos clkneg vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
xclk2p clkpos clkneg vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
cwire lo_clk vss 10f
.ends reg_clk
