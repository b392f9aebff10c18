* asyield characterise: NLDM table points - %{subckt} at %{corner}, arc %{pin} -> %{out}, input %{edge}
%{model_lib}
%{options}
.temp %{temp}
.include "%{netlist}"
Vvpwr vpwr 0 dc %{vdd}
%{inputs}
Xdut %{dut_ports} %{subckt}
Cload %{out} 0 1e-15
.control
%{points}
.endc
.end
