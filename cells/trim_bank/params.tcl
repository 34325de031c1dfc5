# Trim bank reference cell: its sizes, read by layout.tcl and the tests

# Take the unit and the switch finger from the block's low-pass trim bank
source [file join [file dirname [file dirname [file normalize [info script]]]] equalizer params.tcl]
set trim_bank_params [list \
    w [dz::microns $eq_trim_w] l [dz::microns $eq_trim_w] bits 4 \
    switch_w [dz::microns $eq_psw_w] switch_nf 1 dummies 1]
