from model.converter import HALVES, SLICES, SWITCHING, UNITS, Cdac, Converter, ModelError, Sampler, Slices
from model.figures import linearity, linearity_figures, sine_record, sndr
from model.printed import printed_values
