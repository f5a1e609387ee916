"""Fujrel measurement and trim code"""
