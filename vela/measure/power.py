import numpy as np

from vela.measure.common import CONSTRAINT_LOAD, arc_prefix, edge_names, settle


def energy_keys(description, arcs):
    """(arc, edge, key) of each output edge of each delay arc: plain edge names for the first arc,
    the arc's prefix before them for the others."""
    return [(arc, edge, arc_prefix(description, arc) + name) for arc in arcs
            for edge, name in zip(arc.edges, edge_names(arc))]


def output_energy(context, delays, slews, loads, mean_leakage, arcs):
    """Internal energy of each output edge of each delay arc: supply charge less the load's
    C Vdd^2 on a rise and leakage."""
    vdd = context.vdd
    spans = np.array([[settle(context.ramp(slew), load) for load in loads] for slew in slews])
    energies = {}
    for arc in arcs:
        prefix = arc_prefix(context.description, arc)
        for edge, name in zip(arc.edges, edge_names(arc)):
            energy = vdd * delays[f"{prefix}charge_{name}"]
            if edge.edge == "rise":
                energy = energy - loads[None, :] * vdd ** 2
            energies[prefix + name] = energy - mean_leakage * spans
    return energies


def input_energy(context, charges, slews, mean_leakage):
    """Internal energy of each input edge: supply charge less leakage over the edge's span."""
    spans = np.array([settle(context.ramp(slew), CONSTRAINT_LOAD) for slew in slews])
    return {key: context.vdd * value - mean_leakage * spans for key, value in charges.items()}
