library (small) {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0;
        pin ("CLK") {
            capacitance : 0.0020;
            direction : "input";
        }
        pin ("Q") {
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                cell_fall ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("9.0, 9.0", "9.0, 9.0");
                }
            }
            timing () {
                cell_fall ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.30, 0.40", \
                        "0.50, 0.60");
                }
                cell_rise ("t") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.20, 0.30", \
                        "0.40, 0.50");
                }
                related_pin : "D";
                timing_type : "rising_edge";
            }
        }
    }
}
