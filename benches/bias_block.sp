jestx bias_block: cascode gate against supply and temperature, and its charge from zero

* BIAS CELL
* top steps from 0 to vdd at 1 ns through the PMOS header of the clamps cell.
vsupply vsup 0 {vdd}
vtop_en bias_en_b 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xheader_clamps 0 drv_in gate gate_small top 0 vsup vsup vsup bias_en_b vsup 0 pd_clamps
xbias top cg 0 cascode_bias

* SECOND COPY FOR THE SUPPLY SWEEP, HEADER HELD ON
vsweep vsweep 0 {vdd}
xheader_sweep 0 drv_in2 gate2 gate2_small top2 0 vsweep vsweep vsweep 0 vsweep 0 pd_clamps
xbias_sweep top2 cg2 0 cascode_bias

.control
set num_threads=1
tran 0.1n 200n 0 0.2n uic
meas tran cg_final_v find v(cg) at=200n
let cg90 = 0.9 * cg_final_v
meas tran t_cg90 when v(cg)=cg90 rise=1
let t_cg90_ns = (t_cg90 - 1e-9) * 1e9
echo "t_cg90_ns = $&t_cg90_ns"
meas tran i_supply avg i(vsupply) from=190n to=200n
let ibias_pos_ua = -i_supply * 1e6
echo "ibias_ua = $&ibias_pos_ua"

dc vsweep 1.6 2.0 0.1
let cg_17 = v(cg2)[1]
let cg_18 = v(cg2)[2]
let cg_19 = v(cg2)[3]
echo "cg_at_1v7_v = $&cg_17"
echo "cg_at_1v8_v = $&cg_18"
echo "cg_at_1v9_v = $&cg_19"
.endc

.end
