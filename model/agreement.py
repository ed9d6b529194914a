"""Model codes of DC inputs at one corner."""

from model.blocks import measure_parameters
from model.converter import convert


def model_codes(folder, header, netlist, volts):
    """Codes of each DC input, noise left out, on block parameters simulated at this corner."""
    parameters = measure_parameters(folder, header, netlist)
    return [int(code) for code in convert(volts, parameters, noise=False)]
