# layer RC of the kit's installed flow platform; the cells' metal is the kit's
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
