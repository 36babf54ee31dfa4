from ..design import DesignError


class LayoutError(DesignError):
    pass
