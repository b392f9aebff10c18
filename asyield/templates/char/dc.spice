* asyield characterise: DC per input state (leakage, drive current) - %{subckt} at %{corner}
%{model_lib}
%{options}
.temp %{temp}
.include "%{netlist}"
* device under test: leakage is the current drawn from its own VPWR source
Vvpwr vpwr 0 dc %{vdd}
%{inputs}
Xdut %{dut_ports} %{subckt}
* a second copy with its output held at VDD/2 by Vforce: the drive current that sizes the windows
Vvpwr2 vpwr2 0 dc %{vdd}
Vforce yforce 0 dc %{vhalf}
Xdrv %{drv_ports} %{subckt}
.control
%{states}
.endc
.end
