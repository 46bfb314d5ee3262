Carrier measure on known signals

bload load 0 v = (time < 30n ? @TRIM_AMPLITUDE@ : @STEADY_AMPLITUDE@)*sin(2*3.141592653589793*2.44e9*time) + @HARMONIC@*sin(3*2*3.141592653589793*2.44e9*time + 0.7)
vpower power 0 @SUPPLY_W@
vend end_node 0 pulse(0 1.8 0.1n 10p 10p {@DUTY_END@*(1/2.44e9) - 10p} {1/2.44e9})
vcentre centre_node 0 pulse(0 1.8 0.1n 10p 10p {@DUTY_CENTRE@*(1/2.44e9) - 10p} {1/2.44e9})
rload load 0 1meg
rpower power 0 1meg
rend end_node 0 1meg
rcentre centre_node 0 1meg

.control
set num_threads=1
tran 2p 46.75n 0 2p
let load = v(load)
let supply_power = v(power)
let half = 0.9
@PLATE_END@
let plate_centre = v(centre_node)
.include $ROOT/benches/carrier_measure.inc
.endc
.end
