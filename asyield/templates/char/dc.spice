* asyield characterise: DC per input state (%{what}) - %{subckt} at %{corner}
%{model_lib}
%{options}
.temp %{temp}
.include "%{netlist}"
%{supply}
%{inputs}
%{instance}
.control
%{states}
.endc
.end
