"""Bench decks written from the grid"""
