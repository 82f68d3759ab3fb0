# ------------------------------------------------------------------------------
# lef.tcl : block abstract of one drecl cell
# ------------------------------------------------------------------------------
set cell  $::env(DRECL_CELL)
set gds   $::env(DRECL_GDS)
set lef   $::env(DRECL_LEF)
set power $::env(DRECL_POWER)

# read the layout, keeping the kit's device layers as drawn
gds readonly true
gds rescale false
gds read $gds
load $cell
select top cell

# ports from the pin labels
set index 1
foreach label [lsort -unique [port list]] {}
port makeall
foreach entry $power {
    lassign [split $entry :] net use
    port $net use [string tolower $use]
    port $net class inout
}

# block abstract
property LEFclass BLOCK
property LEFsite ""
lef write $lef -hide
quit -noprompt
