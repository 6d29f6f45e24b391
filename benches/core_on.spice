* core current check after the operating point
* The zero-current state is a solution of the core too. A run that lands on it
* must stop here, since every figure after it would be meaningless.
.control
op
let core_drop_mv = 1000 * (v(xdut.xcore.s2) - v(xdut.xcore.e2))
if core_drop_mv < 10
  echo "zero-current state: I0*R of the core is $&core_drop_mv mV at the operating point"
  quit 1
end
.endc
