* point %{key}: input slew %{slew_ns} ns (%{lo_pct}-%{hi_pct} %%), load %{load_pf} pF, window %{tstop} s
* extra flat PWL points just after the ramp force short steps there: the input current jumps at
* the ramp end, and a long first step after that breakpoint mis-integrates the pin charge.
alter cload = %{load}
alter %{src} dc = %{v0}
alter @%{src}[pwl] = [ 0 %{v0} %{td} %{v0} %{t1} %{v1} %{t1a} %{v1} %{t1b} %{v1} %{t1c} %{v1} ]
tran %{tstep} %{tstop} 0 %{tmax}
meas tran tin when v(%{pin})=%{vmid} %{in_dir}=1
meas tran tout when v(%{out})=%{vmid} %{out_dir}=1
meas tran tlo when v(%{out})=%{vlo} %{out_dir}=1
meas tran thi when v(%{out})=%{vhi} %{out_dir}=1
meas tran vend find v(%{out}) at=%{tend}
meas tran qin integ i(%{src}) from=0 to=%{tstop}
meas tran tset when v(%{out})=%{vset} %{out_dir}=1
meas tran qdd integ i(vvpwr) from=0 to=$&tset
meas tran istatic find i(vvpwr) at=0
echo "POINT %{key} tin=$&tin tout=$&tout tlo=$&tlo thi=$&thi vend=$&vend qin=$&qin qdd=$&qdd tset=$&tset istatic=$&istatic"
destroy all
