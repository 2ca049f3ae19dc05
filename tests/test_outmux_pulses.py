from benches.outmux_pulses import check


def test_outmux_pulse_measurement():
    check()
