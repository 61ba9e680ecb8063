class ToolError(RuntimeError):
    """A tool, a kit file or an input that a step needs is missing or failed."""


class MeasureError(ValueError):
    """A waveform or a figure that a measurement needs is missing or unusable."""
