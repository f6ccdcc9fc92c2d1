"""pam4tx: benches, measurements and model of the PAM4 transmitter slice."""
