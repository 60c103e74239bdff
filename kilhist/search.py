"""placeholder until the listed search lands"""
