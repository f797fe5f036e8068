set port_delays {}
