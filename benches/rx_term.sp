rx_term resistance at the line's bias
xterm pad 0 rx_term
ipad 0 pad dc 2m
.control
op
let term_ohm = v(pad) / 2m
echo "term_ohm = $&term_ohm"
.endc
.end
