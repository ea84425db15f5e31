* aegboost harvester boost: pump, clock driver, sense divider and comparator
.subckt aegboost vin vin_driver vout vref vdd vss clk_pump clk_pump_n clk_wide_up clk_wide_up_n
+ clk_wide_down clk_wide_down_n sense_en_n cmp_clk cmp_out
xdrv clk_pump clk_pump_n clk_wide_up clk_wide_up_n clk_wide_down clk_wide_down_n phi1 phi2 vin_driver vss clock_driver
xpump vin vout phi1 phi2 vss pump
xdiv vout vtap vref vref_r sense_en_n vss divider
xcmp vtap vref_r cmp_clk cmp_out vdd vss comparator
.ends
