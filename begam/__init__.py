"""begam: second-order feedforward 1.5-bit inverter-based delta-sigma modulator."""
