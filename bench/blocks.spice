* AMITA top and blocks, for the blocks that a configuration does not list
.include $ROOT/spice/amita.spice
.include $ROOT/spice/amita_amp.spice
.include $ROOT/spice/amita_fb.spice
.include $ROOT/spice/amita_bias.spice
.include $ROOT/spice/amita_replica.spice
.include $ROOT/spice/amita_servo.spice
.include $ROOT/spice/amita_calsrc.spice
.include $ROOT/spice/amita_slope.spice
.include $ROOT/spice/amita_calmux.spice
