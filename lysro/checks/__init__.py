# ==============================================================================
# __init__.py            Own checks and their crash report
# ==============================================================================


def stopped(error):
    """One line for a check that a crash stopped, which reports it as a
    failure and never as a pass."""
    reason = " ".join(str(error).split())
    return f"check stopped by {type(error).__name__} ({reason})"
