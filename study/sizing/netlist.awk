# ----------------------------------------------------------------------------
# netlist.awk  Simulation copy of the flop's rendered CDL
# ----------------------------------------------------------------------------

# The kit models set scale=1u, so widths and lengths lose their unit here.
# T1's dn side and T4's sf side become the ports dt1 and st4, where the
# margin decks insert their series sources. Each device size becomes a
# parameter (w_NAME, l_NAME), written to the file named by sizes, so that a
# deck can alter one device with alterparam.

BEGIN {
    nets = "clkn clkp dn ma mb sa sb sf qni qi xmf xmb xsb xsf"
    print "* pomx_dfbbp_1 device sizes" > sizes
}

/^\.SUBCKT/ {
    print $0 " dn dt1 sf st4"
    count = split(nets, internal, " ")
    for (i = 1; i <= count; i++)
        printf "C%s %s VGND %s\n", internal[i], internal[i], load
    next
}

/^M/ {
    name = substr($1, 2)
    if (name == "Nt1" || name == "Pt1") $2 = "dt1"
    if (name == "Nt4" || name == "Pt4") $2 = "st4"
    width = $7;  sub(/^W=/, "", width);  sub(/u$/, "", width)
    channel = $8; sub(/^L=/, "", channel); sub(/u$/, "", channel)
    printf "X%s %s %s %s %s %s w={w_%s} l={l_%s}\n", name, $2, $3, $4, $5, $6, name, name
    printf ".param w_%s=%s l_%s=%s\n", name, width, name, channel >> sizes
    next
}

/^\.ENDS/ { print; next }
