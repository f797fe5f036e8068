set ::port_delays {}
