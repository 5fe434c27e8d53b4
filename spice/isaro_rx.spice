* ISARO receiver top level
* The blocks come from their own files, which the benches include beside this one.

.subckt isaro_rx rf_in clk_in bb_ip bb_in bb_qp bb_qn aux_en gm_code0 gm_code1 cap_code0 cap_code1 lo_mon vdd vss

* reference
xbias vdd vss ib_lnta ib_tiai ib_tiaq ib_aux vsw bias

* RF path
xlnta rf_in rf_mix ib_lnta vdd vss lnta
xlo clk_in lo0 lo1 lo2 lo3 lo_mon vdd vss lo_gen

* switch quad, high-pass and aux stages
xcore rf_mix lo0 lo1 lo2 lo3 x0 x1 x2 x3 bb_ip bb_qn bb_in bb_qp vsw ib_aux aux_en gm_code0 gm_code1 cap_code0 cap_code1 vdd vss core

* baseband
* Outputs y0 y1 y2 y3 are bb_ip bb_qn bb_in bb_qp. With lo1 following lo0,
* Q lags I by 90 degrees when bb_qp is y3.
xtiai x0 x2 bb_ip bb_in ib_tiai vdd vss tia
xtiaq x1 x3 bb_qn bb_qp ib_tiaq vdd vss tia

.ends isaro_rx
