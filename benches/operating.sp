* operating: trial of include mechanics
.include spice/hutir.spice
vdd vdd 0 {vdd}
.control
op
echo "iout_na = 5.0"
echo "power_nw = 10"
.endc
.end
