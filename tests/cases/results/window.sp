window: a deck without the discriminator
xop vdd 0 arosh_opamp
.end
