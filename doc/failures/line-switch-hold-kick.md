# Line switch kicking the pin at hold edges

## Seen

A plain transmission gate (nfet W=1, pfet W=2, L=0.15) moved the pin by −30 uV at 0.3 V and +33 uV at 1.46 V when it opened for a hold, and by up to 65 uV for some microseconds when it closed again (design-time deck of bias, storage cell, buffer, switch and 20 pF, schematic, tt). Half-size dummies on the pin alone brought the opening edge to 3 uV, but the closing edge still left +30 uV on the pin that the buffer took about 3 us to remove. With dummies on both sides but their gates driven from a chain of inverters, the clamp bench at tt and 70 C gave `hold_kick_mv` of 0.056 and 0.058 at 1.46 V: a pulse of about 0.2 ns on the pin. Long-channel final inverters (L=4) made it worse, 0.069 to 0.075 mV.

## Cause

The channel that forms or leaves at an edge splits its charge between the pin and the inner node, and at either end of the range only one device of the pair conducts, so the two do not cancel (about 1.2 fC in the nfet at 0.3 V). A dummy on the pin alone takes back the pin's half at the opening edge, but at the closing edge it returns only half of what the switch draws from the joined nodes. Chained inverters switched each dummy one to three gate delays after its switch, and the 20 pF pin held the difference for that time. The gate-drain overlap of a long-channel inverter coupled its fast input onto the switch gates, which overshot the rails by about 0.8 V before they slewed.

## Fix

Half-size dummies sit on both sides of the switch, each pair on the same gate line as the switch device of its own type, and the two gate lines are driven from adjacent fast inverters through current-starved inverters (minimum switching devices, L=4 nfet and L=2 pfet limiters) with edges of about 3 ns. The clamp bench at tt and 70 C then gave a largest pin move of 11 to 30 uV within 10 us of a hold edge at 0.3, 0.9 and 1.46 V (design-time run).
