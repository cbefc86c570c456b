#!/bin/sh
# AMITA headroom bench, run by signoff as a command at each corner

# The extracted blocks have one device a finger under new names, so each device
# that the deck names is expanded into its fingers first.
set -eu
deck="$SIGNOFF_DIR/headroom.sp"
{
    echo "* AMITA headroom"
    cat "$SIGNOFF_HEADER"
    python3 -m amita.deck "$SIGNOFF_DIR"
    # the deck's own include of the blocks gives way to the lines above
    sed -e '1d' -e '\|bench/blocks.spice|d' -e "s|\$ROOT|$PWD|g" bench/headroom.spice \
        | python3 -m amita.extracted "$SIGNOFF_NETLIST" spice
} > "$deck"

cd "$SIGNOFF_DIR"
status=0
ngspice -b headroom.sp > headroom.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -qi "error" headroom.log; then
    cat headroom.log
    exit 1
fi

# figures only; a missing one fails the run
for name in margin_mv margin_amp_mv margin_bias_mv least_device least_at_top m1n_rest_ua m1n_top_ua; do
    grep -E "^$name = " headroom.log || { echo "headroom: no $name in headroom.log"; exit 1; }
done
