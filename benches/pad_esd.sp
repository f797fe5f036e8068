pad_esd capacitance at the line's bias
.include $ROOT/lane/pad_esd.spice
vdd vdd 0 dc {vdd}
vpad pad 0 dc 0.1 ac 1
xpad pad vdd 0 pad_esd
.control
ac lin 1 625e6 625e6
let pad_farad = -imag(i(vpad)) / (2 * pi * 625e6)
let pad_femto = pad_farad * 1e15
echo "pad_ff = $&pad_femto"
.endc
.end
