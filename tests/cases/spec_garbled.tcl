name rxfe
kit sky130A
supply {vdd 1.8 tolerance_pct 5}
rows {
    attack {figure burst.t90_ns max 100 unit ns cell ampdet
}
