# Amplifier of A1's form

from dataclasses import dataclass

from belcell.blocks.devices import stack


@dataclass(frozen=True)
class Part:
    """One device of the amplifier: a finger's W and L, the finger count and the gates in series."""

    params: dict
    fingers: int
    series: int = 1


@dataclass(frozen=True)
class Amplifier:
    """A PMOS input pair in its own n-well on the tail, an NMOS mirror load, and an NMOS second
    stage that sinks the current of a diode-connected PMOS master. MA sits on the load's diode
    side and MB on its output side, which drives the second stage MN2."""

    pair: Part
    load: Part
    stage: Part

    def pair_devices(self, pfet, tail, diode_input, output_input, diode, output):
        """MA and MB, each on its n-well on the tail."""
        pair = self.pair
        return (stack("MA", pair.fingers, pair.series, (diode, diode_input, tail, tail), pfet,
                      pair.params)
                + stack("MB", pair.fingers, pair.series, (output, output_input, tail, tail), pfet,
                        pair.params))

    def stage_devices(self, nfet, diode, output, master, stage_source="VSS"):
        """The load ML1 and ML2, and MN2 from the master's node down to its source."""
        load, stage = self.load, self.stage
        return (stack("ML1", load.fingers, load.series, (diode, diode, "VSS", "VSS"), nfet,
                      load.params)
                + stack("ML2", load.fingers, load.series, (output, diode, "VSS", "VSS"), nfet,
                        load.params)
                + stack("MN2", stage.fingers, stage.series, (master, output, stage_source, "VSS"),
                        nfet, stage.params))
