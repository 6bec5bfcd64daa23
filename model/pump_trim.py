# Nominal pump current of each trim code: (17 + f) units, times 1.94 when bit 4 is set (f = code & 15)

MIDDLE_CURRENT = 240e-6
BIT4_RATIO = 1.94


def _units(code):
    return (17 + (code & 15)) * (BIT4_RATIO if code & 16 else 1.0)


RELATIVE_CURRENT = tuple(_units(code) / _units(16) for code in range(32))
