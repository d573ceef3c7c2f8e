cell ("buffer") {
    area : 3.75;
    pin ("A") {
        direction : "input";
        capacitance : 0.0017;
    }
}
