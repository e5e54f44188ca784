* opcheck: operating point of state 4 and the currents of both VGAs' slices
.param gt=8 st=4 iref=50u lo=0.2 flo=24.125e9 state=4 rvcc=0.1 kick=0 kickcm=0 tkick=0
.include spice/picvex.spice
.include benches/fixture.sp
.include benches/state.sp
.control
op
let lower_i = (@q.xdut.xvgai.xqla8.qnpn13g2[ic] + @q.xdut.xvgai.xqlb8.qnpn13g2[ic]) * 1000
let lower_q = (@q.xdut.xvgaq.xqla8.qnpn13g2[ic] + @q.xdut.xvgaq.xqlb8.qnpn13g2[ic]) * 1000
let dac_node = v(xdut.xvgai.t8)
let supply = (i(vccpin) - i(vddd)) * 1000
echo "slice8_i_ma = $&lower_i"
echo "slice8_q_ma = $&lower_q"
echo "dac_node_v = $&dac_node"
echo "op_supply_ma = $&supply"
.endc
.end
