class BudgetError(ValueError):
    pass
