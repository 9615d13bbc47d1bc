"""Pictures of built cells."""
