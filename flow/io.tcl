# d2g faces the serialiser on the right edge, the clocks come in beside it
set_io_pin_constraint -pin_names [concat [get_ports d2g*] [get_ports ck2g] [get_ports ck1g]] -region right:*
set_io_pin_constraint -pin_names [concat [get_ports word*] [get_ports addr*] [get_ports wdata*] \
    [get_ports we] [get_ports re] [get_ports rdata*] [get_ports rstb]] -region left:*
