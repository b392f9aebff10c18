* asyield characterise: operating point at inputs %{state} (%{what}) - %{subckt} at %{corner}
%{model_lib}
%{options}
.temp %{temp}
.include "%{netlist}"
Vvpwr vpwr 0 dc %{vdd}
%{inputs}
%{instance}
.control
op
%{measure}
echo "STATE %{state} %{prints}"
.endc
.end
