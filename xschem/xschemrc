# lo4band xschem setup

# Load the kit's setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project's cells
# Take the folder from this file's own location, so that a netlist run from any
# folder (CACE's included) finds the cells. Leave netlist_dir to the caller.
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

# Load DECOR in the console
# The package lies beside this folder, so `package require decor` works from any run folder.
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
