"""The SPICE deck templates, installed with uvdrop as the package uvdrop.decks."""
