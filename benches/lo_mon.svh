// lo_mon as the register's benches drive lo_clk: the high and low times of the lo bench at slow
// (ps), where the monitor's high time is shortest
localparam real LO_MON_HIGH_PS = 569.0;
localparam real LO_MON_LOW_PS = 681.0;
