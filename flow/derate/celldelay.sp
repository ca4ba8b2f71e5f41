* Standard cell delay of one arc at a process, supply and temperature corner
.lib "{models}" {process}
.include "{cell_netlist}"
.temp {temp}
.option method=gear reltol=1e-4

* SUPPLY
vsupply vpwr 0 {vdd}

* INPUT RAMP
* The ideal ramp reaches the pin through 100 Ohm, which moves a few fF of gate by well under 1 ps.
vramp ramp 0 pwl(0 {start} 5n {start} {ramp_end}n {stop})
rsource ramp {pin} 100

* SIDE INPUTS
{side_inputs}

* CELL AND LOAD
xcell {ports} {cell}
cload {output} 0 {load}

.tran 2p {stop_time}n 0 10p

.control
set num_threads=1
run
meas tran delay_s trig v({pin}) val={half} {input_edge}=1 targ v({output}) val={half} {output_edge}=1
let delay_ns = delay_s * 1e9
echo "delay_ns = $&delay_ns"
quit
.endc
.end
