import numpy as np

from vela.measure.common import CONSTRAINT_LOAD, settle


def output_energy(context, delays, slews, loads, mean_leakage):
    """Internal energy of each output edge: supply charge less the load's CV^2 on a rise and leakage."""
    vdd = context.vdd
    spans = np.array([[settle(context.ramp(slew), load) for load in loads] for slew in slews])
    return {
        "rise": vdd * delays["charge_rise"] - loads[None, :] * vdd ** 2 - mean_leakage * spans,
        "fall": vdd * delays["charge_fall"] - mean_leakage * spans,
    }


def input_energy(context, charges, slews, mean_leakage):
    """Internal energy of each input edge: supply charge less leakage over the edge's span."""
    spans = np.array([settle(context.ramp(slew), CONSTRAINT_LOAD) for slew in slews])
    return {key: context.vdd * value - mean_leakage * spans for key, value in charges.items()}
