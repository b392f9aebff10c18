%{alters}
op
%{let}
echo "STATE %{state} %{measure}"
destroy all
