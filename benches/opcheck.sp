* opcheck: operating point of state 4, DAC node and follower sink drains
.param gt=8 st=4 iref=50u lo=0.2 flo=24.125e9 state=4 rvcc=0.1 kick=0 kickcm=0 tkick=0
.include spice/picvex.spice
.include benches/fixture.sp
.include benches/state.sp
.control
op

* DAC NODE
* The weight-1 unit is on at state 4 (I = 11) and sits at the centre of the drawn VGA.
let dac_node = v(xdut.xcore.xvgai_xu1_t)

* FOLLOWER SINK DRAINS
let inbuf_sink = v(xdut.xinbuf.s1)
let inbuf_sink_ma = (v(xdut.fp) - v(xdut.xinbuf.s1)) / 150 * 1000
let vga_i_sink = v(xdut.xcore.xvgai_ep)
let vga_q_sink = v(xdut.xcore.xvgaq_ep)
let out_sink = v(xdut.xoutbuf.s1)

let supply = (i(vccpin) - i(vddd)) * 1000
echo "dac_node_v = $&dac_node"
echo "inbuf_sink_drain_v = $&inbuf_sink"
echo "inbuf_sink_ma = $&inbuf_sink_ma"
echo "vga_i_sink_drain_v = $&vga_i_sink"
echo "vga_q_sink_drain_v = $&vga_q_sink"
echo "out_sink_drain_v = $&out_sink"
echo "op_supply_ma = $&supply"
.endc
.end
