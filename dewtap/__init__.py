"""dewtap transmitter lane: channel, measurement and model."""

# The API is loaded on first use, so the benches and the training harness, which import the
# package's modules, do not load scikit-rf and the model through it.
API_NAMES = ("Bathtub", "Channel", "Eye", "Lane", "ParameterError", "SweepPoint", "Training",
             "preset_units")


def __getattr__(name):
    if name in API_NAMES:
        from . import api
        return getattr(api, name)
    raise AttributeError(f"module 'dewtap' has no attribute {name!r}")
