"""HIPQ: measurements on ngspice results (hipq.measure), running ngspice
decks (hipq.spice) and the loop's design equations."""
