"""Measurement code for the Beakion column benches."""
