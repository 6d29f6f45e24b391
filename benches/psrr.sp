* psrr: supply rejection at VREF at 10 kHz, whole macro, ripple on the source ahead of 10 ohm
.include macro_static.spice

.control
save v(vref) v(vdd) v(xdut.tap)
ac lin 1 10k 10k
let psrr_db = -db(v(vref)/v(vdd))
let tap_psrr_db = -db(v(xdut.tap)/v(vdd))
print psrr_db tap_psrr_db
.endc
.end
