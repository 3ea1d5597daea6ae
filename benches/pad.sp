analog pad loading

.include sg13g2_io.spi
.global sub!
rsubstrate sub! 0 1

* supplies of the pad ring
viovdd iovdd 0 3.3
vcore vdd 0 {vdd}

* pin held at the bridge common mode through a small resistance
vpin source 0 dc {vdd / 2} ac 1
rpin source pad 1
xpad 0 vdd 0 iovdd pad core sg13g2_IOPadAnalog
ccore core 0 1f

.control
op
let leak_na = -i(vpin) * 1e9
echo "pad_leak_na = $&leak_na"
ac dec 5 1e5 1e8
let cpad = imag(-i(vpin)) / (2 * pi * frequency)
let cap_pf = vecmax(cpad) * 1e12
echo "pad_cap_pf = $&cap_pf"
.endc
.end
