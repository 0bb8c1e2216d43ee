"""The one error type for parameters that cannot be drawn legally."""


class ParamError(ValueError):
    """A parameter that breaks a rule. Names the parameter and the rule; nothing is drawn."""

    def __init__(self, param: str, rule: str, message: str):
        self.param, self.rule = param, rule
        super().__init__(f"parameter '{param}': {message} [rule {rule}]")
