# Block constraints, written by asyield.block.sdc_text from spec/library.toml [sdc].
# Units: ${time_unit} and ${cap_unit}, the Liberty units (spec [char]); set_units checks them.
set_units -time ${time_unit_sdc} -capacitance ${cap_unit_sdc}
# The block is combinational between ports: a virtual clock times input to output.
create_clock -name ${clock} -period ${clock_period_ns}
set_input_delay ${input_delay_ns} -clock ${clock} [all_inputs]
set_output_delay ${output_delay_ns} -clock ${clock} [all_outputs]
set_input_transition ${input_transition_ns} [all_inputs]
set_load ${output_load_pf} [all_outputs]
set_timing_derate -late ${derate_late}
set_timing_derate -early ${derate_early}
