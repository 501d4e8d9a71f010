* case resistor model
.model rcase r rsh=100
