library (sizing_case) {
    capacitive_load_unit(1.0, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            internal_power () {
                capacitance : 0.0090;
                rise_capacitance : 0.0080;
            }
            capacitance : 0.0020;
            direction : "input";
        }
    }
}
