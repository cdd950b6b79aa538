"""relosc: 20 kHz single-opamp relaxation oscillator with constant charge subtraction (IHP SG13G2)."""
