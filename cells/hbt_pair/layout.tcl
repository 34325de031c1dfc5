# HBT pair reference cell

source [file join [file dirname [file normalize [info script]]] params.tcl]
dz::hbt_pair {*}$hbt_pair_params
