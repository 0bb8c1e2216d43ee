"""The one error type for parameters that cannot be drawn legally."""


class ParamError(ValueError):
    """A parameter that breaks a rule. Names the parameter and the rule; nothing is drawn."""

    def __init__(self, param: str, rule: str, message: str):
        self.param, self.rule, self.message = param, rule, message
        super().__init__(f"parameter '{param}': {message} [rule {rule}]")

    def __reduce__(self):
        # rebuilt from its three fields when a worker process hands it back (pickling)
        return type(self), (self.param, self.rule, self.message)
