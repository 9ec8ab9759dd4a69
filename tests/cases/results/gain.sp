gain: a deck with the channel
xch vdd 0 arosh_channel
.end
