%{alters}
op
let leak = -i(vvpwr)
let drive = abs(i(vforce))
echo "STATE %{state} leak=$&leak drive=$&drive out=$&v(%{out})"
destroy all
