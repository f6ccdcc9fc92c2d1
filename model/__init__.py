"""pam4tx model: NumPy and scikit-rf (the bench channel is model/channel.py)."""
