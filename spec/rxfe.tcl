name rxfe
kit sky130A
supply {vdd 1.8 tolerance_pct 5}

range {
    vcm_v      {1.0 0.05}
    vp_mv      {50 500}
    burst_mhz  400
    vth_mv     {0 100}
    vth_cm_v   {0.3 0.7}
    clk_mhz_max 50
    q_load_ff  50
    temp_c     {-40 85}
}

corners {
    tt      {process tt vdd 1.80 temp 27  res nominal cap nominal}
    ss_cold {process ss vdd 1.71 temp -40 res high    cap high}
    ff_hot  {process ff vdd 1.89 temp 85  res low     cap low}
}

rows {
    supply_current     {figure supply.idd_ua      max 120 unit uA cell rxfe}
    transfer_error     {figure transfer.err_ratio max 1.0 cell ampdet at {vp {0.05 0.079 0.126 0.2 0.316 0.5}}}
    zero_input         {figure zero.vo_mv min -3 max 3 unit mV cell ampdet samples 40}
    zero_input_nominal {figure zero.vo_mv min -3 max 3 unit mV cell ampdet}
    attack             {figure burst.t90_ns    max 100 unit ns cell ampdet}
    droop              {figure hold.droop_pct max 5 unit % cell ampdet}
    slicer_delay       {figure slicer.tdec_ns  max 10 unit ns cell rxfe samples 40}
    detect             {figure detect.errors   max 0 cell rxfe}
}

stretch {
    ampdet_area           {figure ampdet.area_um2 max 20000 unit um2}
    transfer_error_1g     {figure transfer_1g.err_ratio max 1.0 cell ampdet corners tt}
    transfer_error_square {figure transfer_sq.err_ratio max 1.0 cell ampdet corners tt}
    pnp_transfer_error    {figure transfer_pnp.err_ratio max 1.0 cell ampdet_pnp corners tt}
    pnp_zero_input        {figure zero_pnp.vo_mv min -3 max 3 unit mV cell ampdet_pnp corners tt}
}
