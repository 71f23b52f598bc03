"""Buscam measurement code and sense-path model."""
