    cell ("@CELL@") {
        area : 4.7952;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
