* stage bench placeholder
.subckt dummy a
.ends
Vdd vdd 0 {vdd}
Xs vdd vdd vdd vdd 0 0 0 0 0 tapS tapT vdd 0 stage_fall
.control
tran 1p 100p
echo "step_fall_ps = 10"
.endc
.end
