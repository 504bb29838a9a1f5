"""Checks the project writes"""
