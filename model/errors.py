"""The model's one exception."""


class ModelError(ValueError):
    """Block runs, a fit or a question that the model cannot answer."""
