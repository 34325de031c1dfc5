# Trim bank reference cell

source [file join [file dirname [file normalize [info script]]] params.tcl]
dz::mim_bank {*}$trim_bank_params
