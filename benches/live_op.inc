* operating point against the end of a supply ramp
.control
save outp outn xdut.loopa
op
let outp_op = v(outp)
let outn_op = v(outn)
let loopa_op = v(xdut.loopa)
set outp_op = "$&outp_op"
set outn_op = "$&outn_op"
set loopa_op = "$&loopa_op"
tran 20n 40u 0 50n
let n = length(time) - 1
let outp_err = abs(v(outp)[n] - $outp_op)
let outn_err = abs(v(outn)[n] - $outn_op)
let loopa_err = abs(v(xdut.loopa)[n] - $loopa_op)
let live_op_error_mv = 1000*max(max(outp_err, outn_err), loopa_err)
echo "live_op_error_mv $&live_op_error_mv"
if live_op_error_mv > 2
  echo "error: operating point is not the one the supply ramp reaches ($&live_op_error_mv mV off)"
  quit 1
end
destroy all
save all
.endc
