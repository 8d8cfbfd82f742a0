[adc
bits = 8
