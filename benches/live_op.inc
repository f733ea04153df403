* operating point against the end of a supply ramp, on outp, outn and loopa
* unless the bench names its own nets in live_nets
.control
if $?live_nets = 0
  set live_nets = ( outp outn xdut.loopa )
end
save $live_nets
op
set live_values = ( )
* a net that is not there leaves the 1 kV stand-in, which fails the check
foreach net $live_nets
  let value = 1e3
  let value = v($net)
  set live_values = ( $live_values "$&value" )
end
tran 20n 40u 0 50n
let n = length(time) - 1
let worst = 0
set k = 1
foreach net $live_nets
  let gap = 1e3
  let gap = abs(v($net)[n] - $live_values[$k])
  let worst = max(worst, gap)
  let next = $k + 1
  set k = "$&next"
end
let live_op_error_mv = 1000*worst
echo "live_op_error_mv $&live_op_error_mv"
if live_op_error_mv > 2
  echo "error: operating point is not the one the supply ramp reaches ($&live_op_error_mv mV off)"
  quit 1
end
destroy all
save all
.endc
