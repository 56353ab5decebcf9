* INVx1 input admittance at 1 MHz at each DC input level along the transfer curve
.include {models}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 dc 0 ac 1
xinv vss vdd a y INVx1_ASAP7_75t_R
cy y 0 {load}f
.control
pre_osdi {osdi}
set num_threads=1
foreach level {levels}
  alter va dc = $level
  ac lin 1 1meg 1meg
  let capacitance = -imag(i(va)) / (2 * pi * 1e6)
  echo "capacitance $level $&capacitance"
end
.endc
.end
