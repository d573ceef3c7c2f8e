library ("demo__tt_025C_1v80") {
    cell ("demo__dfxtp_1") {
        area : 20.0192;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
            max_transition : 1.5;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            max_transition : 1.5;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.33;
            max_transition : 1.5;
        }
    }
}
