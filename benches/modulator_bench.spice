* begam modulator bench circuit at a DC input, shared by the modulator, idle and agreement decks
.include benches/modulator_core.spice

* input at DC: level is the differential input in FS
Vip ips 0 {vdd/2 + level*vdd/2}
Vin ins 0 {vdd/2 - level*vdd/2}
