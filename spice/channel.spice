* Storage channel
.subckt channel vdd vss pump_n pump_p nbias pbias ncas pcas inc dec on soft clamp store inner out

* cell, its buffer and its line switch
* The idle pump sources sit on the inner node, which the buffer holds whatever the radio
* does to the pin, so a grounded or forced line never reaches the store.
Xcell vdd vss pump_n pump_p inc dec inner store storage_cell
Xbuffer vdd vss store inner nbias pbias ncas pcas buffer
Xline vdd vss on soft clamp inner out line_switch
.ends
