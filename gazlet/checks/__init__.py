"""Layout checks the project writes"""
