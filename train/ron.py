from lane import deck, spice


def driver_deck(corner, pullup, pulldown):
    """Two drivers at the codes, one driving high and one low, each pad held at VDDQ/2."""
    pu, pd = deck.bus(pullup, 6, "vdd"), deck.bus(pulldown, 6, "vdd")
    half = corner.vddq / 2
    lines = ["* driver impedance at vddq/2", spice.includes(corner, ("circuits/pod_driver.spice",)),
             f"vdd vdd 0 {corner.vdd}", f"vddq vddq 0 {corner.vddq}",
             f"xhigh vdd vdd 0 {pu} {pd} pad_high vdd vddq 0 pod_driver", f"vhigh pad_high 0 {half}",
             f"xlow 0 vdd 0 {pu} {pd} pad_low vdd vddq 0 pod_driver", f"vlow pad_low 0 {half}",
             ".control", "set num_threads=1", "op", "echo $&i(vhigh) $&i(vlow) > driver.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def impedances(vddq, high_current, low_current):
    """Pull-up and pull-down impedance from the currents into the pad sources. ngspice counts a source's
    current from its + node through it, so the pull-up reads positive and the pull-down negative."""
    if not high_current > 0 or not low_current < 0:
        raise spice.SimulationError(f"the driver currents have the wrong sign: {high_current:g} A high, {low_current:g} A low")
    half = vddq / 2
    return (vddq - half) / high_current, half / -low_current


def driver_impedance(corner, pullup, pulldown, folder=None):
    folder = folder or corner.folder / "ron"
    spice.run(driver_deck(corner, pullup, pulldown), folder, "ron")
    return impedances(corner.vddq, *spice.numbers(folder / "driver.txt", 2, "the driver deck"))
