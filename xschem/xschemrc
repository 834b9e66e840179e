# symbols of this folder beside xschem's own devices
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
