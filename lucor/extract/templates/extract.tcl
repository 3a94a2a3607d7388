# Extract one standard cell of the kit with Magic, three ways.
# vars (generated vars.tcl): cell work lvs_out c_out rc_magic_out cthresh
#   lvs_out  devices only (`ext2spice lvs`): what Netgen compares with the
#            kit's schematic netlist
#   c_out    the same devices and every parasitic capacitance above cthresh
#            (fF): to ground / substrate (VNB, VPB) and between nets (coupling)
#   rc_magic_out  as c_out, and each net's wire resistance from extresist at
#            Magic's default tolerance (measured on dfxtp_1: tolerance 0.1,
#            1, 10 and 100 all give the same 193 resistors and 188
#            capacitors, so the setting moves nothing on these cells).
#            Its capacitances are not used as written: extresist double-
#            counts or grounds coupling (lucor/extract/netlist.py,
#            rc_capacitances, corrects them from c_out).
# `ext2spice lvs` turns hierarchy on; with hierarchy off the capacitors of
# these flat cells are the same (checked on inv_1, mux2_1, dfxtp_1) but no
# .subckt is written, so it stays on.
# Magic reads the cell's .mag from the kit in place (the kit's magicrc puts
# libs.ref/sky130_fd_sc_hd/mag on its path); every file it writes lands in
# $work, outside the repository.
load $cell
select top cell
extract path $work
extract do local
extract all
ext2spice lvs
ext2spice -p $work -o $lvs_out
ext2spice cthresh $cthresh
ext2spice -p $work -o $c_out
extract do resistance
extract all
ext2sim labels on
ext2sim -p $work
extresist all
ext2spice extresist on
ext2spice -p $work -o $rc_magic_out
puts "LUCOR_EXTRACTED $cell"
